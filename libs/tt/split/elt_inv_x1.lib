/* elt_inv_x1_split_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x1_split_tt") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("del_15x19_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00245025, 0.00300779, 0.00356533, 0.005054152, 0.006542975, 0.008031797, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.03603948, 0.04665575, 0.0678883, 0.1245862, 0.181284");
    }
    cell ("elt_inv_x1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (11 and 50 of 288), 11 x 13 (3 and 9 of 960), 15 x 19 (0 and 0 of 2016) */
        area : 3.7536;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00952062; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.000% rise, -0.000% fall */
            capacitance : 0.003686706;
            fall_capacitance : 0.003686651;
            rise_capacitance : 0.003686706;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.181284;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* side states none; slowest at the reference point: cell_rise none fall, cell_fall none rise; largest receiver capacitance there: rise none, fall none */
                cell_fall ("del_15x19_inv_1") {
                    values ( \
                        "0.007184713, 0.007603384, 0.007989839, 0.00865694, 0.01023355, 0.01100393, 0.0117676, 0.01378622, 0.0157887, 0.01778316, 0.01976077, 0.02507317, 0.03037661, 0.04097518, 0.05511776, 0.0692569, 0.09753114, 0.173025, 0.2485166", \
                        "0.008411307, 0.008969929, 0.009485384, 0.01041733, 0.01249017, 0.01338118, 0.01418353, 0.01620286, 0.01820733, 0.02020352, 0.0221948, 0.02747146, 0.03277641, 0.04337544, 0.05751999, 0.07165994, 0.09993463, 0.1754281, 0.2509214", \
                        "0.009237386, 0.009914092, 0.0105389, 0.01166854, 0.01417434, 0.01524706, 0.01623899, 0.01859915, 0.02064683, 0.02264055, 0.02463073, 0.02993393, 0.03522804, 0.04578323, 0.05992637, 0.07406532, 0.1023407, 0.1778351, 0.2533271", \
                        "0.01035447, 0.01125671, 0.01208292, 0.01360071, 0.01694648, 0.01837407, 0.01968972, 0.02280715, 0.02552349, 0.02796578, 0.03020551, 0.0355813, 0.0408666, 0.05143499, 0.06548675, 0.0796242, 0.1078948, 0.183385, 0.2588749", \
                        "0.01085026, 0.01193988, 0.01295708, 0.01478408, 0.01882496, 0.02055123, 0.02214135, 0.02591551, 0.02918221, 0.03210982, 0.03478763, 0.04108373, 0.04654277, 0.05709081, 0.07118519, 0.08519724, 0.1134578, 0.1889404, 0.2644277", \
                        "0.01079615, 0.01224715, 0.01358957, 0.01602268, 0.02142635, 0.02372909, 0.0258495, 0.03085207, 0.03518279, 0.03907785, 0.04260593, 0.05086468, 0.05797905, 0.07011108, 0.08425984, 0.09832962, 0.1263263, 0.2017668, 0.2772427", \
                        "0.009771101, 0.01152908, 0.01315476, 0.01610114, 0.0226401, 0.02542916, 0.02799782, 0.03405138, 0.0392808, 0.04395046, 0.04819347, 0.05814697, 0.0666666, 0.08114316, 0.09725932, 0.1114427, 0.1395595, 0.2146321, 0.290074", \
                        "0.005428901, 0.00779219, 0.009977426, 0.01392367, 0.02267511, 0.02640268, 0.02982615, 0.03790133, 0.04487195, 0.05108543, 0.05672636, 0.06985208, 0.08107855, 0.1001425, 0.1211923, 0.1392253, 0.1698424, 0.244871, 0.3197511", \
                        "-0.0005087523, 0.002370863, 0.005031302, 0.009838857, 0.02047924, 0.02500185, 0.02915523, 0.03894823, 0.04738567, 0.05489577, 0.06171894, 0.07756462, 0.09109224, 0.1139028, 0.1391978, 0.1607309, 0.1971877, 0.2750903, 0.350183", \
                        "-0.01738872, -0.01350732, -0.009925606, -0.00344656, 0.01086678, 0.01694509, 0.02253307, 0.03565713, 0.04695496, 0.05699286, 0.06610125, 0.0872187, 0.1052043, 0.1354183, 0.1686401, 0.1970443, 0.2447354, 0.3424375, 0.4199222", \
                        "-0.03674954, -0.03204614, -0.0276985, -0.01982904, -0.002413472, 0.004991315, 0.0117796, 0.02775654, 0.04148262, 0.0536858, 0.06472076, 0.09031921, 0.1120708, 0.1485797, 0.1886066, 0.2225925, 0.2796651, 0.3965223, 0.4873355", \
                        "-0.06082247, -0.05530465, -0.05019121, -0.04094137, -0.020412, -0.01167657, -0.003656204, 0.01520737, 0.03143006, 0.04582397, 0.0588593, 0.08902623, 0.1146236, 0.1575302, 0.2044819, 0.2442712, 0.3109928, 0.4470404, 0.5524291", \
                        "-0.08609522, -0.07987162, -0.07410781, -0.06363592, -0.04034167, -0.03041442, -0.02129616, 0.0001570253, 0.01862663, 0.03500085, 0.04983344, 0.08415969, 0.1132503, 0.1619731, 0.2151745, 0.2602099, 0.3356441, 0.4890061, 0.6075311", \
                        "-0.1122176, -0.1053688, -0.0990107, -0.08744451, -0.06166619, -0.05065013, -0.04053601, -0.01670186, 0.003826384, 0.0220392, 0.03851718, 0.07666552, 0.1090241, 0.1630712, 0.2220872, 0.2719829, 0.3554327, 0.5243103, 0.6553123", \
                        "-0.1389553, -0.131544, -0.1246466, -0.1120852, -0.08403514, -0.07202313, -0.06096823, -0.03494066, -0.01250124, 0.007415797, 0.02544715, 0.0671897, 0.1025371, 0.1616039, 0.2260678, 0.2805369, 0.3714646, 0.5552916, 0.6969657" \
                    );
                }
                cell_rise ("del_15x19_inv_1") {
                    values ( \
                        "0.02097734, 0.02276951, 0.02454309, 0.02804167, 0.03716765, 0.04164332, 0.04607279, 0.05773121, 0.06921126, 0.08057015, 0.09184466, 0.1216922, 0.1513223, 0.2102795, 0.2887196, 0.3670254, 0.5234722, 0.9409039, 1.358207", \
                        "0.02361099, 0.02533467, 0.02704672, 0.03043958, 0.03936268, 0.04376834, 0.04814697, 0.05973908, 0.07121175, 0.08259182, 0.09390028, 0.1238567, 0.1535878, 0.2127003, 0.2912749, 0.3696678, 0.5262191, 0.9437673, 1.36112", \
                        "0.02649589, 0.02817659, 0.02985129, 0.03317932, 0.04196803, 0.04632416, 0.05066014, 0.06215897, 0.07357832, 0.08493771, 0.09624172, 0.126224, 0.1560028, 0.2152096, 0.2938814, 0.3723431, 0.5289826, 0.9466393, 1.364035", \
                        "0.03347809, 0.03509113, 0.03670629, 0.03993468, 0.04853063, 0.05280992, 0.05708052, 0.06843848, 0.0797464, 0.09101648, 0.1022559, 0.1321737, 0.1619629, 0.2212507, 0.3000483, 0.3786181, 0.5354115, 0.9532753, 1.370766", \
                        "0.03979123, 0.0418105, 0.04369898, 0.04694528, 0.05540161, 0.05962932, 0.06385518, 0.07511872, 0.08635228, 0.09756502, 0.1087543, 0.1385466, 0.1682765, 0.2275513, 0.3063941, 0.3850196, 0.5419125, 0.959938, 1.37751", \
                        "0.05173737, 0.05437349, 0.05683203, 0.06132624, 0.07150966, 0.07580952, 0.07995912, 0.09106396, 0.1021786, 0.113292, 0.124402, 0.154032, 0.1836133, 0.242664, 0.3214746, 0.4001192, 0.5571203, 0.975385, 1.393102", \
                        "0.06194552, 0.06511846, 0.06807155, 0.07346375, 0.08561649, 0.09087816, 0.09575835, 0.1073306, 0.1183564, 0.1293983, 0.1404847, 0.1699471, 0.1994444, 0.2583759, 0.3369502, 0.4155611, 0.5725612, 0.9909405, 1.408758", \
                        "0.08193739, 0.08614075, 0.09005505, 0.09719473, 0.1132374, 0.1201479, 0.126537, 0.1417361, 0.1550193, 0.1669818, 0.1779922, 0.2072684, 0.2365984, 0.2953084, 0.3736898, 0.4520403, 0.6087244, 1.02711, 1.445033", \
                        "0.09929053, 0.1043086, 0.1089926, 0.1175605, 0.1368587, 0.1451671, 0.1528475, 0.171086, 0.1869659, 0.2012159, 0.2142612, 0.2450016, 0.2741899, 0.332706, 0.4109111, 0.4891353, 0.6455979, 1.063596, 1.48153", \
                        "0.1348365, 0.1412205, 0.147218, 0.1582715, 0.1834573, 0.1943849, 0.2045034, 0.2285607, 0.2494971, 0.2682346, 0.2853328, 0.3253424, 0.3597929, 0.4196402, 0.4974898, 0.5754622, 0.7316135, 1.1488, 1.566206", \
                        "0.1674418, 0.174797, 0.1817309, 0.194597, 0.2242192, 0.2371782, 0.2492262, 0.2779852, 0.3030968, 0.325601, 0.3461275, 0.3941078, 0.435277, 0.5051981, 0.5846463, 0.6623922, 0.8182085, 1.234914, 1.651893", \
                        "0.2031959, 0.2114238, 0.2191993, 0.2336811, 0.2673261, 0.2821675, 0.2960192, 0.3292665, 0.3584524, 0.3846692, 0.4086201, 0.4646454, 0.5126778, 0.5939929, 0.6841726, 0.7629927, 0.9184299, 1.33453, 1.751269", \
                        "0.2377667, 0.2467051, 0.2551772, 0.2709915, 0.3079126, 0.3242961, 0.3396399, 0.3766501, 0.4093072, 0.4387456, 0.4656897, 0.5288434, 0.5830326, 0.674708, 0.776063, 0.8628909, 1.018941, 1.434531, 1.850931", \
                        "0.2715461, 0.2811, 0.2901636, 0.3071011, 0.3468341, 0.3645263, 0.3811478, 0.4214026, 0.4570645, 0.4893451, 0.5189483, 0.5885284, 0.6483237, 0.7494782, 0.861213, 0.9566648, 1.119695, 1.534707, 1.950757", \
                        "0.304762, 0.3148512, 0.3244363, 0.3423747, 0.3845468, 0.4033995, 0.4211335, 0.464215, 0.502562, 0.5373709, 0.5693807, 0.644765, 0.7097109, 0.819686, 0.9410894, 1.044697, 1.219989, 1.635094, 2.050876" \
                    );
                }
                fall_transition ("del_15x19_inv_1") {
                    values ( \
                        "0.003239943, 0.003483215, 0.003747904, 0.004317018, 0.005994107, 0.006883927, 0.00779447, 0.01035586, 0.0129393, 0.015524, 0.01811465, 0.02501013, 0.03190333, 0.04568926, 0.0640986, 0.0825066, 0.1193246, 0.2176397, 0.3159554", \
                        "0.004337707, 0.004707079, 0.005056408, 0.005704754, 0.007102581, 0.007846462, 0.008627989, 0.01084352, 0.01318607, 0.01561789, 0.01811387, 0.02502608, 0.03192054, 0.04570501, 0.064107, 0.08251947, 0.1193336, 0.21765, 0.3159651", \
                        "0.005286432, 0.005711652, 0.006111361, 0.006853664, 0.008577971, 0.009310416, 0.009971013, 0.01191367, 0.01403597, 0.01626937, 0.01859274, 0.02509218, 0.03191083, 0.04571085, 0.06412888, 0.08253041, 0.1193477, 0.2176595, 0.3159759", \
                        "0.007312502, 0.007846099, 0.008349226, 0.009261183, 0.01138739, 0.01232211, 0.01320192, 0.01533042, 0.01716695, 0.01900582, 0.02097119, 0.02666188, 0.03278745, 0.04581914, 0.06415875, 0.08257373, 0.1193835, 0.2176893, 0.3159996", \
                        "0.009166803, 0.009797102, 0.01037542, 0.01144839, 0.0139218, 0.01500457, 0.0160179, 0.01844529, 0.02062547, 0.02260409, 0.02439821, 0.0293783, 0.03490284, 0.04697098, 0.06432345, 0.08262234, 0.1194234, 0.2177175, 0.3160202", \
                        "0.01298712, 0.01381063, 0.01457148, 0.01595794, 0.01908163, 0.02045398, 0.02171608, 0.02477797, 0.02749594, 0.02992875, 0.03220636, 0.03762299, 0.04235588, 0.05248774, 0.06777067, 0.08425767, 0.1196537, 0.217788, 0.3161009", \
                        "0.01644358, 0.01743074, 0.01834499, 0.01999554, 0.02370258, 0.02530578, 0.02678741, 0.03035701, 0.03352037, 0.0363741, 0.03901917, 0.04526425, 0.05076202, 0.06033566, 0.07383055, 0.08884496, 0.1216119, 0.2178739, 0.3161874", \
                        "0.02365463, 0.02495527, 0.0261606, 0.02832569, 0.03314617, 0.03520816, 0.03712283, 0.04167924, 0.04569784, 0.04931561, 0.05265084, 0.0605448, 0.06747593, 0.07934462, 0.09285786, 0.105245, 0.1331318, 0.2202732, 0.3164533", \
                        "0.030253, 0.0318178, 0.03325957, 0.03585977, 0.04161654, 0.04408276, 0.04634685, 0.05174907, 0.05648547, 0.06074125, 0.06466091, 0.07389982, 0.08198405, 0.09589116, 0.1115423, 0.1252695, 0.1501718, 0.2291214, 0.3189694", \
                        "0.04415402, 0.04624062, 0.04815723, 0.05160859, 0.05918524, 0.06240176, 0.06537026, 0.0723802, 0.07847371, 0.08395052, 0.08897541, 0.100818, 0.111076, 0.1287446, 0.1486424, 0.1658333, 0.1955926, 0.2635985, 0.3415159", \
                        "0.05693684, 0.05946552, 0.06177442, 0.06596193, 0.07511011, 0.07898648, 0.08252289, 0.09092286, 0.09816338, 0.1046993, 0.1106486, 0.1246288, 0.1367448, 0.1575044, 0.1808414, 0.201093, 0.2358846, 0.3091431, 0.3772604", \
                        "0.07079596, 0.07376314, 0.07649121, 0.08141208, 0.09218673, 0.09675069, 0.1009217, 0.1107029, 0.119169, 0.1267358, 0.1336352, 0.1497879, 0.1636922, 0.1876112, 0.2143845, 0.2375189, 0.2772661, 0.3607597, 0.4280865", \
                        "0.08400192, 0.08736527, 0.09044817, 0.09604273, 0.1083246, 0.1135023, 0.1182113, 0.1293423, 0.1388683, 0.1474107, 0.1551707, 0.1732544, 0.1888936, 0.215529, 0.2453612, 0.2712145, 0.3153431, 0.4078742, 0.4819861", \
                        "0.09677139, 0.1004454, 0.1038836, 0.110089, 0.1237058, 0.1294941, 0.1347478, 0.14708, 0.157685, 0.1670557, 0.1756445, 0.1955721, 0.2127059, 0.2419282, 0.2745614, 0.3027496, 0.3509881, 0.4521614, 0.5323695", \
                        "0.1092071, 0.1131988, 0.1169175, 0.1236688, 0.1385633, 0.144894, 0.1506616, 0.1641579, 0.1757189, 0.1859338, 0.1952743, 0.2168995, 0.235502, 0.2670685, 0.3022811, 0.3326776, 0.384707, 0.4934234, 0.5800487" \
                    );
                }
                receiver_capacitance1_fall ("del_15x19_inv_1") {
                    values ( \
                        "0.003186965, 0.003189827, 0.003192487, 0.003197051, 0.003209804, 0.003216208, 0.003222025, 0.003235162, 0.003245537, 0.003253849, 0.003260613, 0.003273603, 0.003282101, 0.003292448, 0.003299967, 0.00330436, 0.003309265, 0.003314425, 0.003316424", \
                        "0.003242194, 0.003243936, 0.0032455, 0.003248161, 0.003253128, 0.003254913, 0.003256198, 0.003262906, 0.003268963, 0.003274082, 0.003278455, 0.003287453, 0.003293808, 0.003302086, 0.003308492, 0.003312392, 0.003316883, 0.003332008, 0.003323704", \
                        "0.00326926, 0.003270473, 0.003271569, 0.003273453, 0.003276913, 0.003278075, 0.003278943, 0.003280122, 0.00328275, 0.003286226, 0.003289262, 0.003295773, 0.003300631, 0.003307319, 0.00331279, 0.003316249, 0.003320354, 0.003324965, 0.003326835", \
                        "0.003299104, 0.003299762, 0.003300369, 0.003301443, 0.003303444, 0.003304142, 0.003304686, 0.003305388, 0.003305458, 0.003305236, 0.003304584, 0.003307155, 0.003310027, 0.003314329, 0.003318214, 0.003320861, 0.003324207, 0.003328242, 0.003329964", \
                        "0.003313701, 0.003314106, 0.003314486, 0.003315175, 0.003316445, 0.003316912, 0.003317289, 0.00331769, 0.003317714, 0.003317466, 0.003316994, 0.003315076, 0.003315611, 0.003318577, 0.003321429, 0.003323488, 0.003326237, 0.003329775, 0.003331359", \
                        "0.003330051, 0.003330147, 0.003330239, 0.003330411, 0.003330796, 0.003330943, 0.003331059, 0.003331156, 0.003331112, 0.003330958, 0.003330714, 0.003329509, 0.003327997, 0.003324561, 0.003325901, 0.003330316, 0.003328935, 0.003331575, 0.003332886", \
                        "0.003337957, 0.003337934, 0.003337911, 0.00333929, 0.003337891, 0.003337896, 0.003337895, 0.003337834, 0.003337729, 0.003337581, 0.003339113, 0.003336408, 0.00333527, 0.003332694, 0.003328763, 0.003329362, 0.003330595, 0.003332595, 0.003333681", \
                        "0.003346778, 0.003346662, 0.003346553, 0.00334635, 0.003345972, 0.003345807, 0.003345652, 0.00334534, 0.003345059, 0.003344797, 0.003344543, 0.003343791, 0.003343035, 0.003341471, 0.003338945, 0.003336285, 0.003332936, 0.003334032, 0.003334742", \
                        "0.003350953, 0.003350815, 0.003350684, 0.003351568, 0.003349936, 0.003350976, 0.003349507, 0.003349108, 0.003348762, 0.003348451, 0.003348165, 0.003347496, 0.003349834, 0.003345727, 0.003343803, 0.003341887, 0.003337989, 0.003334951, 0.003335413", \
                        "0.003355617, 0.003355481, 0.003355349, 0.003355095, 0.00335452, 0.003354262, 0.003354035, 0.00335356, 0.003353146, 0.003352775, 0.003352435, 0.003351755, 0.003351176, 0.003350184, 0.003348865, 0.003347637, 0.003345288, 0.003339585, 0.003336419", \
                        "0.003358254, 0.003358118, 0.003357987, 0.003357737, 0.00335717, 0.003356909, 0.00335666, 0.003356138, 0.003355671, 0.003355248, 0.003354863, 0.0033541, 0.003353448, 0.003352481, 0.003351404, 0.003350457, 0.003348738, 0.003343994, 0.003340262", \
                        "0.003360067, 0.003360307, 0.003359831, 0.003359606, 0.003359089, 0.003358848, 0.003358616, 0.003358114, 0.00335766, 0.003357245, 0.003356857, 0.00335609, 0.003355434, 0.003356621, 0.003353254, 0.003352321, 0.003350831, 0.003346897, 0.003343968", \
                        "0.003361199, 0.003361093, 0.003360988, 0.003360785, 0.003360315, 0.003360093, 0.00335988, 0.003359408, 0.003358976, 0.003358576, 0.003358203, 0.003357441, 0.003356792, 0.003355704, 0.003357066, 0.003353789, 0.003352354, 0.003348955, 0.003351916", \
                        "0.003361974, 0.003362303, 0.003361782, 0.003361596, 0.003361166, 0.003360962, 0.003360764, 0.003360322, 0.003359913, 0.003359532, 0.003359173, 0.003359439, 0.003357791, 0.003356709, 0.003355689, 0.003354864, 0.003353506, 0.003350478, 0.003351703", \
                        "0.003362538, 0.003362449, 0.003362361, 0.00336219, 0.003361792, 0.003361602, 0.003361418, 0.003361003, 0.003360616, 0.003360253, 0.00335991, 0.003359191, 0.003358564, 0.003357495, 0.003356514, 0.003355709, 0.00335442, 0.00335168, 0.003352576" \
                    );
                }
                receiver_capacitance1_rise ("del_15x19_inv_1") {
                    values ( \
                        "0.002831155, 0.002861294, 0.002888027, 0.002932723, 0.0030122, 0.003038179, 0.003058474, 0.003095113, 0.003117132, 0.003131409, 0.003137244, 0.003155519, 0.003165699, 0.003176601, 0.00318367, 0.003187515, 0.003191583, 0.003195633, 0.003197142", \
                        "0.002934085, 0.002950822, 0.002966686, 0.002995208, 0.003051771, 0.003071809, 0.003088, 0.003118512, 0.003137734, 0.003150633, 0.003159698, 0.003168009, 0.003177249, 0.003187244, 0.003193776, 0.003197344, 0.003201132, 0.003213833, 0.003206323", \
                        "0.003012357, 0.003020493, 0.00302902, 0.003045931, 0.003084197, 0.003098876, 0.003111268, 0.003135639, 0.003151696, 0.003162805, 0.003170799, 0.003183682, 0.003190262, 0.003192587, 0.003198555, 0.003201838, 0.00320534, 0.003208853, 0.003210169", \
                        "0.003140231, 0.0031369, 0.00313449, 0.00313527, 0.003143921, 0.003149395, 0.003154703, 0.003166905, 0.003176192, 0.0031832, 0.003188549, 0.003197812, 0.003202999, 0.0032079, 0.003204496, 0.003207129, 0.003209982, 0.003212891, 0.003213993", \
                        "0.003224358, 0.003215079, 0.003208746, 0.003199313, 0.003188955, 0.003188063, 0.003188278, 0.003192263, 0.003195961, 0.003199363, 0.003202286, 0.003207944, 0.003211436, 0.003215032, 0.003219652, 0.003210338, 0.003212562, 0.003214881, 0.003215774", \
                        "0.003328377, 0.00331607, 0.003305898, 0.003289684, 0.003261769, 0.00325235, 0.003245814, 0.003235537, 0.003230399, 0.003228941, 0.003227537, 0.003226172, 0.003226012, 0.003226199, 0.003226157, 0.003225708, 0.003216634, 0.003217613, 0.003218026", \
                        "0.003393123, 0.003375294, 0.003361539, 0.003341239, 0.00330922, 0.003298688, 0.003289694, 0.003272544, 0.003261735, 0.003254439, 0.003249001, 0.003242306, 0.003238405, 0.003235028, 0.003233056, 0.00323177, 0.003229722, 0.003219736, 0.003219635", \
                        "0.003514538, 0.00348479, 0.003461362, 0.003426818, 0.003375354, 0.003359424, 0.003347524, 0.00332576, 0.003311193, 0.003300243, 0.003291786, 0.003275773, 0.00326591, 0.00325646, 0.003248626, 0.00324456, 0.003239925, 0.003233497, 0.003222768", \
                        "0.003613103, 0.003575242, 0.003544772, 0.003498902, 0.003428096, 0.003406783, 0.003391431, 0.003360874, 0.003342275, 0.003329196, 0.003319308, 0.00330072, 0.003288202, 0.00327244, 0.003262313, 0.003255629, 0.003248322, 0.003239634, 0.00323499", \
                        "0.003781953, 0.003735975, 0.003697016, 0.003635203, 0.00353283, 0.003500549, 0.003475378, 0.003429182, 0.003400003, 0.003379824, 0.003364958, 0.003339174, 0.003323263, 0.003305346, 0.003286672, 0.00327731, 0.003264763, 0.003250515, 0.00324419", \
                        "0.003899427, 0.003850323, 0.003809223, 0.003741211, 0.003620436, 0.003580401, 0.0035486, 0.003489007, 0.003450698, 0.003423852, 0.003404035, 0.003369802, 0.003349248, 0.003324858, 0.003306024, 0.003293536, 0.003277443, 0.003259674, 0.003251373", \
                        "0.003981739, 0.003953543, 0.003911041, 0.003836494, 0.003705366, 0.003659552, 0.003622355, 0.003550841, 0.003503694, 0.003470303, 0.003445396, 0.003402019, 0.003375965, 0.003345668, 0.00332356, 0.003309549, 0.003291384, 0.003269164, 0.003258669", \
                        "0.003998338, 0.003992844, 0.003979524, 0.0039188, 0.003776527, 0.003727473, 0.003686677, 0.003606418, 0.003552165, 0.003513171, 0.003483808, 0.003432149, 0.003401486, 0.003364585, 0.003338637, 0.003322843, 0.003303026, 0.003277764, 0.00326535", \
                        "0.004001237, 0.004000253, 0.003997556, 0.003977513, 0.00383688, 0.003785925, 0.003743082, 0.003656619, 0.003596736, 0.003553029, 0.003519786, 0.003460672, 0.003424572, 0.003382467, 0.003352516, 0.003334667, 0.003313058, 0.003284272, 0.003271582", \
                        "0.004002175, 0.004001915, 0.00400133, 0.003996385, 0.00389224, 0.003836975, 0.00379279, 0.003702106, 0.003637846, 0.003590227, 0.003553631, 0.003487829, 0.003447247, 0.003399626, 0.003365702, 0.003345663, 0.003322012, 0.003291543, 0.003276472" \
                    );
                }
                receiver_capacitance2_fall ("del_15x19_inv_1") {
                    values ( \
                        "0.003151059, 0.003152225, 0.003153098, 0.003154372, 0.003154378, 0.003153429, 0.003152252, 0.003148749, 0.003145394, 0.003142448, 0.003139926, 0.003134855, 0.003131432, 0.003127195, 0.003124089, 0.003122268, 0.003120231, 0.003118076, 0.003117234", \
                        "0.003207941, 0.003200037, 0.00319385, 0.003184828, 0.003171272, 0.003167083, 0.003163944, 0.003156865, 0.003151811, 0.003147898, 0.003144739, 0.003138615, 0.003134512, 0.00312937, 0.003125517, 0.003123217, 0.003120605, 0.003118009, 0.003116693", \
                        "0.003273685, 0.003256206, 0.003242759, 0.003223329, 0.003194856, 0.003186538, 0.003180215, 0.003169041, 0.003161167, 0.003155634, 0.003151374, 0.003143523, 0.00313846, 0.003132218, 0.003127556, 0.003124765, 0.003121576, 0.00311813, 0.003116766", \
                        "0.003436717, 0.0033977, 0.003367487, 0.003323737, 0.003259693, 0.003241167, 0.003227185, 0.003202488, 0.003187591, 0.003177492, 0.003170372, 0.003157184, 0.003149243, 0.003139904, 0.003133132, 0.003129116, 0.00312454, 0.003119589, 0.003117628", \
                        "0.003590562, 0.003534842, 0.003490794, 0.00342574, 0.003328538, 0.00330013, 0.003278626, 0.00324056, 0.00321744, 0.003201944, 0.00319086, 0.003172474, 0.003161183, 0.003148292, 0.003139222, 0.003133928, 0.00312794, 0.003121462, 0.003118881", \
                        "0.003872354, 0.00381573, 0.00375533, 0.003645992, 0.003483143, 0.003434927, 0.003397884, 0.00333125, 0.003290249, 0.003262487, 0.003242467, 0.003208967, 0.003189847, 0.003168859, 0.003153949, 0.003145467, 0.003136018, 0.003125983, 0.003122006", \
                        "0.003970381, 0.003949921, 0.003921779, 0.003846196, 0.00362942, 0.003561157, 0.00351094, 0.003419809, 0.003362687, 0.003323601, 0.003294895, 0.003247353, 0.003219771, 0.003189348, 0.003169215, 0.003157341, 0.003144297, 0.003130606, 0.003125226", \
                        "0.004001539, 0.004000611, 0.003998743, 0.003990207, 0.003915646, 0.003850498, 0.003777156, 0.00361222, 0.003520119, 0.003458711, 0.003413399, 0.003335443, 0.003289665, 0.003238384, 0.0032038, 0.003184643, 0.003163731, 0.003141382, 0.003132713", \
                        "0.004004807, 0.004004806, 0.004004745, 0.004004156, 0.003991444, 0.003972561, 0.003942443, 0.003817548, 0.003681164, 0.003585806, 0.003524093, 0.003420142, 0.003358032, 0.00328739, 0.003239089, 0.003211947, 0.003182687, 0.003152257, 0.003140261", \
                        "0.004006993, 0.004007065, 0.004007132, 0.004007257, 0.004007415, 0.004007049, 0.004005766, 0.003991882, 0.003951915, 0.003883444, 0.003798128, 0.003604582, 0.003506022, 0.003396526, 0.003319384, 0.003275175, 0.00322662, 0.003176744, 0.003157681", \
                        "0.004007282, 0.004007363, 0.004007446, 0.004007595, 0.004007942, 0.004008087, 0.004008185, 0.004007499, 0.004002194, 0.003986441, 0.003955751, 0.003810414, 0.003655976, 0.003498836, 0.003396559, 0.003336895, 0.00327041, 0.003201025, 0.003174469", \
                        "0.004007284, 0.004007361, 0.004007435, 0.00400758, 0.004007923, 0.004008079, 0.004008226, 0.004008527, 0.004008364, 0.004006439, 0.00400042, 0.003946939, 0.003837325, 0.003615739, 0.003480892, 0.003405415, 0.003319914, 0.003229049, 0.003193761", \
                        "0.004007245, 0.004007313, 0.004007382, 0.004007513, 0.004007834, 0.004007983, 0.004008124, 0.004008458, 0.004008721, 0.004008722, 0.00400788, 0.003992506, 0.003941161, 0.003751572, 0.003562139, 0.003470819, 0.003367989, 0.003256826, 0.003213129", \
                        "0.004007234, 0.004007298, 0.00400736, 0.004007479, 0.004007775, 0.004007914, 0.004008047, 0.004008367, 0.004008652, 0.004008882, 0.004008946, 0.004005206, 0.003984934, 0.003864026, 0.003651731, 0.003534037, 0.003414699, 0.003284276, 0.003232467", \
                        "0.004007188, 0.004007245, 0.004007302, 0.004007412, 0.004007685, 0.004007814, 0.004007939, 0.004008242, 0.004008516, 0.004008764, 0.004008969, 0.004008397, 0.004001175, 0.003934126, 0.003750098, 0.003598957, 0.003459964, 0.003311292, 0.003251558" \
                    );
                }
                receiver_capacitance2_rise ("del_15x19_inv_1") {
                    values ( \
                        "0.004023493, 0.003914478, 0.003832129, 0.003710303, 0.003523145, 0.003467398, 0.00342508, 0.003350314, 0.003305499, 0.003275856, 0.003255283, 0.003220784, 0.003201529, 0.003180802, 0.003167265, 0.003159858, 0.003151975, 0.003144072, 0.003141106", \
                        "0.004336312, 0.004281198, 0.00421272, 0.004048553, 0.00371776, 0.003635668, 0.00357402, 0.003463998, 0.00339687, 0.003351838, 0.003319624, 0.003267004, 0.003236806, 0.00320392, 0.003182207, 0.003170241, 0.003157436, 0.0031447, 0.003139658", \
                        "0.00431698, 0.004304278, 0.004287476, 0.004237309, 0.003983953, 0.00383866, 0.003729386, 0.003574985, 0.003487363, 0.003428237, 0.003385623, 0.003314476, 0.003273952, 0.003230013, 0.003200306, 0.003183853, 0.003166176, 0.003148285, 0.003141527", \
                        "0.004208515, 0.004211709, 0.004213126, 0.004212525, 0.004191274, 0.00416394, 0.004119755, 0.003925599, 0.003720154, 0.00360319, 0.003534978, 0.003425012, 0.003361643, 0.003291267, 0.003244597, 0.003218046, 0.003189338, 0.003160083, 0.003148981", \
                        "0.004130619, 0.004139791, 0.004146729, 0.004156003, 0.004164691, 0.004163933, 0.004159619, 0.004118838, 0.004016091, 0.00386668, 0.0037223, 0.00353374, 0.00344795, 0.003352945, 0.003288509, 0.003253042, 0.003213566, 0.003173113, 0.003157702", \
                        "0.004033567, 0.004045801, 0.004055899, 0.004071967, 0.004099574, 0.004108834, 0.004115197, 0.004124699, 0.004126272, 0.004116423, 0.004087668, 0.003901233, 0.00367641, 0.003492129, 0.00338985, 0.00333213, 0.003269709, 0.003204118, 0.003178936", \
                        "0.003971815, 0.00398958, 0.00400328, 0.004023455, 0.004055216, 0.00406562, 0.004074481, 0.004091376, 0.004101866, 0.00410838, 0.004111316, 0.00408397, 0.003975528, 0.003658934, 0.003488909, 0.003410283, 0.003324211, 0.003235122, 0.003200419", \
                        "0.003853434, 0.003883135, 0.003906518, 0.00394097, 0.00399275, 0.004008075, 0.004019874, 0.00404145, 0.004055828, 0.004066585, 0.004074844, 0.004090102, 0.004095784, 0.004047439, 0.003812754, 0.003597646, 0.003446953, 0.003304437, 0.003249596", \
                        "0.003756195, 0.003794017, 0.003824445, 0.003870231, 0.003940869, 0.003962098, 0.003978365, 0.00400776, 0.004026193, 0.004039107, 0.004048827, 0.004067109, 0.004079249, 0.004089851, 0.004043284, 0.003888614, 0.003576282, 0.003372632, 0.00329685", \
                        "0.00358872, 0.003634662, 0.003673592, 0.00373534, 0.003837579, 0.003869792, 0.003894895, 0.003940968, 0.003970021, 0.003990069, 0.00400481, 0.004030371, 0.004046054, 0.004065682, 0.004080905, 0.004082653, 0.003986817, 0.003528175, 0.00340476", \
                        "0.003471851, 0.003520925, 0.003561998, 0.003629952, 0.003750605, 0.003790584, 0.003822323, 0.003881806, 0.003920052, 0.003946737, 0.003966442, 0.004000488, 0.004020848, 0.004044863, 0.004063336, 0.004075207, 0.004078629, 0.003765201, 0.00351145", \
                        "0.003389915, 0.003418086, 0.003460563, 0.003535058, 0.003666084, 0.003711846, 0.003748989, 0.003820409, 0.003867463, 0.003900759, 0.00392557, 0.003968783, 0.003994677, 0.004024646, 0.004046464, 0.004060178, 0.004077031, 0.003994712, 0.003680348", \
                        "0.003373543, 0.003379014, 0.003392311, 0.003452989, 0.003595168, 0.003644253, 0.003684922, 0.003765096, 0.003819264, 0.00385817, 0.003887448, 0.003938958, 0.003970074, 0.004006089, 0.004031785, 0.004047319, 0.004066589, 0.004066731, 0.003887268", \
                        "0.003370832, 0.003371792, 0.003374469, 0.003394469, 0.003535016, 0.003585926, 0.003628725, 0.003715107, 0.003774912, 0.003818541, 0.003851706, 0.003910682, 0.003946649, 0.003988483, 0.004018211, 0.004035825, 0.004056972, 0.004079075, 0.004008579", \
                        "0.00337, 0.003370238, 0.003370803, 0.003375707, 0.003479767, 0.003534991, 0.003579133, 0.003669741, 0.003733924, 0.003781473, 0.003817996, 0.00388367, 0.003924126, 0.003971495, 0.004005204, 0.004025034, 0.004048255, 0.004076723, 0.004058677" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_15x19_inv_1") {
                    values ( \
                        "0.01430347, 0.01649687, 0.01869178, 0.02307673, 0.03478214, 0.04063266, 0.04648259, 0.06209821, 0.07771687, 0.09333305, 0.108949, 0.1506484, 0.1923463, 0.2757426, 0.3870896, 0.4984364, 0.7211289, 1.315789, 1.910453", \
                        "0.01430321, 0.0164982, 0.0186917, 0.02307952, 0.03479234, 0.04064437, 0.04650042, 0.0621209, 0.0777351, 0.09335129, 0.1089681, 0.1506663, 0.1923635, 0.2757594, 0.3871071, 0.4984534, 0.721146, 1.315806, 1.91047", \
                        "0.01430402, 0.01649834, 0.01869113, 0.0230777, 0.03479181, 0.04064591, 0.04650197, 0.06212869, 0.07775675, 0.09337105, 0.1089881, 0.1506865, 0.1923825, 0.2757786, 0.3871237, 0.4984714, 0.7211633, 1.315823, 1.910486", \
                        "0.01592964, 0.01773174, 0.01959813, 0.02349259, 0.0347916, 0.04064854, 0.04650262, 0.06213025, 0.07776463, 0.09339285, 0.1090271, 0.1507228, 0.1924271, 0.2758195, 0.3871655, 0.4985119, 0.7212029, 1.315863, 1.910526", \
                        "0.01880827, 0.02034508, 0.02196705, 0.02543907, 0.03562196, 0.04102486, 0.04658539, 0.06213626, 0.07776392, 0.09339774, 0.1090284, 0.1507659, 0.1924616, 0.2758565, 0.3872011, 0.49855, 0.7212445, 1.315902, 1.910565", \
                        "0.02530408, 0.02729535, 0.02916804, 0.03216662, 0.0405207, 0.0451768, 0.05005124, 0.06380994, 0.07837029, 0.09344815, 0.109028, 0.1507693, 0.1925055, 0.2759758, 0.3873128, 0.498657, 0.7213383, 1.315993, 1.910654", \
                        "0.03049639, 0.0327792, 0.0349201, 0.03883144, 0.04741067, 0.05143263, 0.0557014, 0.06811864, 0.08150109, 0.09556229, 0.1100778, 0.1507605, 0.1925058, 0.2759641, 0.3874346, 0.498761, 0.7214472, 1.31609, 1.910744", \
                        "0.04086197, 0.04382773, 0.04657958, 0.05154451, 0.06268198, 0.06756454, 0.07211143, 0.08283948, 0.09398409, 0.1060767, 0.1188145, 0.1553209, 0.1941407, 0.2759717, 0.3874011, 0.4988417, 0.7216992, 1.316325, 1.910951", \
                        "0.04949328, 0.05310999, 0.05643335, 0.06244377, 0.07569189, 0.08137786, 0.08665259, 0.09931006, 0.1104781, 0.1210098, 0.1323085, 0.1652637, 0.2011238, 0.2781017, 0.3874304, 0.4988845, 0.7217719, 1.316555, 1.911204", \
                        "0.06558737, 0.07040386, 0.07488076, 0.08296145, 0.1007732, 0.1082873, 0.1151915, 0.1314773, 0.1456232, 0.1584059, 0.1702212, 0.1987947, 0.2290607, 0.2965559, 0.3957075, 0.5010563, 0.7217682, 1.316802, 1.911788", \
                        "0.07891873, 0.08462184, 0.08995096, 0.09967895, 0.1213485, 0.1305527, 0.1389712, 0.1587153, 0.1756556, 0.1907772, 0.2046007, 0.2372951, 0.2660575, 0.3259784, 0.4163262, 0.514347, 0.7239819, 1.316897, 1.911974", \
                        "0.09269854, 0.09912691, 0.1051791, 0.1163526, 0.1416763, 0.1525433, 0.1625228, 0.1859211, 0.2059439, 0.2236902, 0.2397737, 0.2773486, 0.3099552, 0.3674949, 0.4494207, 0.5399114, 0.7372766, 1.317033, 1.911991", \
                        "0.105557, 0.1125345, 0.1191494, 0.131421, 0.159689, 0.171973, 0.183301, 0.2099556, 0.2328181, 0.2530399, 0.2713282, 0.3136878, 0.3499244, 0.4125819, 0.4890229, 0.57305, 0.7591828, 1.318355, 1.912074", \
                        "0.1179129, 0.1252929, 0.1323121, 0.1455063, 0.1761692, 0.1896426, 0.2021229, 0.2317218, 0.2572028, 0.2797547, 0.3001238, 0.3471138, 0.3870876, 0.4551774, 0.5328013, 0.6113933, 0.7873378, 1.326003, 1.912157", \
                        "0.12988, 0.1376013, 0.144992, 0.1588989, 0.1915502, 0.2060487, 0.2195369, 0.2517175, 0.2796125, 0.3043592, 0.3267087, 0.3780889, 0.4216224, 0.4952611, 0.5779414, 0.6534625, 0.8202848, 1.339918, 1.913002" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
