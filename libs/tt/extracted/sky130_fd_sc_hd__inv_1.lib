/* sky130_fd_sc_hd__inv_1_extracted_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__inv_1_extracted_tt") {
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
    lu_table_template ("del_12x14_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
        index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (9 and 43 of 288), 11 x 13 (0 and 1 of 960), 12 x 14 (0 and 0 of 1144) */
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00952062; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.000% rise, +0.000% fall */
            capacitance : 0.002423152;
            fall_capacitance : 0.002423019;
            rise_capacitance : 0.002423152;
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
                cell_fall ("del_12x14_inv_1") {
                    values ( \
                        "0.01369973, 0.01515503, 0.01658052, 0.01845334, 0.02028917, 0.02395554, 0.0336301, 0.04324375, 0.06883439, 0.09439066, 0.1625956, 0.2307851, 0.4128571, 0.5949242", \
                        "0.01825499, 0.01981893, 0.02125589, 0.02314908, 0.02501981, 0.02871653, 0.03843773, 0.048047, 0.07368095, 0.09925651, 0.1674825, 0.2356801, 0.4177606, 0.599831", \
                        "0.02480836, 0.02735906, 0.02966906, 0.03246936, 0.03502301, 0.03958613, 0.04973075, 0.05938202, 0.08500742, 0.1105163, 0.1787678, 0.2469783, 0.429072, 0.6111473", \
                        "0.0292201, 0.03258702, 0.03563702, 0.03933717, 0.04270752, 0.04872742, 0.06187477, 0.07258577, 0.09819743, 0.1237392, 0.1918104, 0.2600214, 0.4421199, 0.6241979", \
                        "0.0320671, 0.03611762, 0.03978789, 0.04423619, 0.04829053, 0.05552388, 0.07130378, 0.08411446, 0.1114794, 0.1369907, 0.2048981, 0.2730962, 0.4551824, 0.6372569", \
                        "0.03550701, 0.04087096, 0.04572931, 0.05161433, 0.05697299, 0.0665333, 0.08735259, 0.1042082, 0.1396356, 0.1677399, 0.2353435, 0.3033309, 0.4853493, 0.6673956", \
                        "0.03646983, 0.04293664, 0.04878789, 0.05588202, 0.06233358, 0.07384635, 0.09888954, 0.1191293, 0.1615666, 0.1951097, 0.266122, 0.3339293, 0.5155904, 0.6975867", \
                        "0.03381121, 0.04236701, 0.0501132, 0.05950399, 0.06805458, 0.08329866, 0.1164381, 0.1431822, 0.1990791, 0.2430853, 0.3334936, 0.4050139, 0.5859152, 0.7673666", \
                        "0.02736045, 0.03763581, 0.04694547, 0.05823822, 0.06852827, 0.08687847, 0.1267876, 0.1589847, 0.2261912, 0.2789722, 0.3875661, 0.4719643, 0.6568888, 0.8378691", \
                        "0.017223, 0.0291961, 0.04006158, 0.0532416, 0.06525731, 0.08671562, 0.1334158, 0.1711035, 0.2497351, 0.3114153, 0.4380102, 0.5366769, 0.7390908, 0.9196928", \
                        "0.005192958, 0.01865859, 0.03088436, 0.04574529, 0.05928285, 0.08348792, 0.136241, 0.1788441, 0.2677413, 0.3374057, 0.4801945, 0.5907466, 0.8181644, 1.001786", \
                        "-0.02252839, -0.00648931, 0.008083034, 0.02581823, 0.04201833, 0.07100477, 0.1343124, 0.1855444, 0.2925364, 0.3759958, 0.5475412, 0.6804909, 0.9521141, 1.163595" \
                    );
                }
                cell_rise ("del_12x14_inv_1") {
                    values ( \
                        "0.02488207, 0.0282854, 0.03162377, 0.03600737, 0.0403302, 0.0488576, 0.07123946, 0.09338646, 0.1521776, 0.2108077, 0.3671788, 0.5234716, 0.9407414, 1.357981", \
                        "0.03020078, 0.033517, 0.03680516, 0.04115692, 0.04544853, 0.05401314, 0.07654439, 0.09881641, 0.1578123, 0.2165472, 0.3730442, 0.5293901, 0.9467171, 1.363979", \
                        "0.0439316, 0.04715933, 0.05033348, 0.05456829, 0.05879883, 0.06724281, 0.08958396, 0.11189, 0.1710518, 0.2299235, 0.3866204, 0.5430648, 0.9605059, 1.377815", \
                        "0.05703357, 0.06149995, 0.06554787, 0.07046849, 0.07488457, 0.08320573, 0.1053605, 0.1275688, 0.18663, 0.245522, 0.4023455, 0.5588689, 0.9764136, 1.39377", \
                        "0.06815552, 0.07353179, 0.07838875, 0.08427581, 0.0896401, 0.09924323, 0.1214366, 0.1436918, 0.2025202, 0.26135, 0.4181475, 0.5747158, 0.9923405, 1.409737", \
                        "0.08963303, 0.09680384, 0.1032714, 0.1110819, 0.1181783, 0.1308088, 0.1582169, 0.180875, 0.2395587, 0.2982886, 0.4549139, 0.6113786, 1.029111, 1.446571", \
                        "0.1077839, 0.1164653, 0.1242927, 0.1337499, 0.1423302, 0.157583, 0.1905317, 0.2172805, 0.2769691, 0.3355566, 0.4920469, 0.6484398, 1.065945, 1.483453", \
                        "0.1432491, 0.1546988, 0.16507, 0.1776421, 0.1890655, 0.2093959, 0.2532104, 0.2885254, 0.3622942, 0.4220436, 0.5781196, 0.7343459, 1.151462, 1.568594", \
                        "0.1740323, 0.1876168, 0.1999916, 0.215041, 0.2287809, 0.253287, 0.3062811, 0.3489332, 0.43757, 0.5072479, 0.6646285, 0.8206287, 1.237549, 1.654423", \
                        "0.206397, 0.2219745, 0.2362253, 0.253636, 0.2695843, 0.2981518, 0.3602303, 0.4103542, 0.5143116, 0.5956241, 0.7646363, 0.9203531, 1.336941, 1.753724", \
                        "0.2366845, 0.2539406, 0.2697688, 0.2891749, 0.3070056, 0.339057, 0.4090972, 0.4658314, 0.5836628, 0.6755812, 0.8639974, 1.020376, 1.436546, 1.853191", \
                        "0.2934229, 0.3134318, 0.3318524, 0.3545322, 0.3754653, 0.4133128, 0.4968449, 0.5650268, 0.7073426, 0.8182871, 1.044451, 1.220216, 1.636158, 2.052356" \
                    );
                }
                fall_transition ("del_12x14_inv_1") {
                    values ( \
                        "0.008085482, 0.00984665, 0.01160707, 0.01396403, 0.01633164, 0.02103477, 0.03360991, 0.04618307, 0.07976933, 0.1133558, 0.2030435, 0.2927312, 0.5322285, 0.7717271", \
                        "0.009455032, 0.01085467, 0.01234213, 0.01441967, 0.01657657, 0.02105731, 0.03361811, 0.04622236, 0.07979364, 0.1133823, 0.2030663, 0.292755, 0.5322501, 0.7717483", \
                        "0.01540544, 0.01705685, 0.01857882, 0.02045283, 0.02215169, 0.02546523, 0.03568641, 0.04701703, 0.07981907, 0.1134524, 0.2031352, 0.2928165, 0.5323062, 0.771802", \
                        "0.02107511, 0.02316062, 0.02505957, 0.02738919, 0.0295381, 0.03345585, 0.04238682, 0.05197516, 0.08134113, 0.1135219, 0.2032357, 0.2929013, 0.5323746, 0.7718601", \
                        "0.02610466, 0.02856739, 0.03080668, 0.03352572, 0.03603657, 0.0405652, 0.05073706, 0.0594179, 0.08573387, 0.1156474, 0.2033315, 0.2930036, 0.5324297, 0.7719368", \
                        "0.03625796, 0.03947991, 0.04238047, 0.04589454, 0.04910255, 0.05486276, 0.06763272, 0.07825045, 0.1019279, 0.1272998, 0.2065633, 0.2933034, 0.53262, 0.7721296", \
                        "0.04519865, 0.04906557, 0.0525471, 0.05674014, 0.06057087, 0.06738552, 0.08238517, 0.09478582, 0.1216384, 0.1444522, 0.2159682, 0.29722, 0.5329429, 0.7723349", \
                        "0.06331002, 0.0684231, 0.07301642, 0.07854938, 0.08356248, 0.09248086, 0.1118948, 0.1277281, 0.1615815, 0.1890158, 0.2514796, 0.3214013, 0.5373434, 0.7728002", \
                        "0.07941752, 0.08556506, 0.09108919, 0.09774054, 0.1037573, 0.1144552, 0.1376367, 0.1564393, 0.1962742, 0.2283548, 0.2968782, 0.3585761, 0.5555207, 0.7778597", \
                        "0.09648545, 0.1036806, 0.110123, 0.1179107, 0.1249592, 0.1374453, 0.164494, 0.1863318, 0.2323293, 0.2690814, 0.3469598, 0.4100546, 0.5882563, 0.7959178", \
                        "0.1125036, 0.120605, 0.1278923, 0.1366526, 0.1446356, 0.1587532, 0.1892611, 0.2138216, 0.2654072, 0.306428, 0.392834, 0.4627881, 0.6296546, 0.8242108", \
                        "0.1423873, 0.1520621, 0.1608079, 0.1713639, 0.1809334, 0.1979215, 0.2346133, 0.2641011, 0.3257055, 0.3745735, 0.4762876, 0.5574894, 0.7301067, 0.901213" \
                    );
                }
                receiver_capacitance1_fall ("del_12x14_inv_1") {
                    values ( \
                        "0.001850226, 0.001858659, 0.001865835, 0.001877601, 0.001880398, 0.001890446, 0.001906113, 0.001914355, 0.001924506, 0.001928907, 0.001933686, 0.00193558, 0.001937532, 0.001938279", \
                        "0.001900004, 0.00190261, 0.001904793, 0.001907183, 0.001906109, 0.001911098, 0.001920201, 0.001925797, 0.001933604, 0.001937336, 0.001941643, 0.001943425, 0.001945309, 0.001946042", \
                        "0.001931257, 0.001932002, 0.00193269, 0.001933601, 0.001934315, 0.001935343, 0.001932598, 0.001935233, 0.001939674, 0.001942205, 0.001945521, 0.001947029, 0.001948717, 0.0019494", \
                        "0.001943044, 0.001943472, 0.001943852, 0.00194428, 0.001944624, 0.001945127, 0.0019427, 0.001943237, 0.001943424, 0.00194463, 0.001948924, 0.001948339, 0.001949817, 0.001950444", \
                        "0.001949467, 0.001949552, 0.001949654, 0.001949814, 0.001949958, 0.001950173, 0.001948063, 0.001952141, 0.001948196, 0.001947593, 0.001948042, 0.001949061, 0.001950353, 0.001950926", \
                        "0.001957193, 0.001956957, 0.001957066, 0.001956589, 0.00195645, 0.001956256, 0.001954391, 0.001954238, 0.001953785, 0.001953252, 0.001951443, 0.001950081, 0.001951018, 0.001951479", \
                        "0.001961271, 0.001961416, 0.001960607, 0.001960279, 0.001960011, 0.0019596, 0.001957758, 0.001957389, 0.001956711, 0.001956137, 0.001954626, 0.001953024, 0.001951426, 0.001951792", \
                        "0.001966522, 0.001966039, 0.001965616, 0.001965126, 0.001964704, 0.001964017, 0.001962002, 0.001961341, 0.001960303, 0.001959631, 0.001958295, 0.001957131, 0.001954134, 0.001952256", \
                        "0.001969548, 0.001969043, 0.001968594, 0.001968069, 0.001967608, 0.001966838, 0.001964719, 0.001963834, 0.001962394, 0.001961561, 0.00196021, 0.001959198, 0.001956842, 0.001954582", \
                        "0.001971723, 0.001971231, 0.001970789, 0.001970263, 0.001969795, 0.001968995, 0.001966842, 0.001965848, 0.001964206, 0.001963224, 0.001961666, 0.001960668, 0.001958665, 0.001956873", \
                        "0.001973174, 0.001972709, 0.001972286, 0.001971776, 0.001971317, 0.001970523, 0.001968361, 0.001967318, 0.001965548, 0.001964475, 0.001962804, 0.001961766, 0.00195986, 0.001961562", \
                        "0.001975011, 0.001974599, 0.001974219, 0.001973753, 0.001973328, 0.001972961, 0.001970446, 0.00196938, 0.001967487, 0.001966294, 0.001965935, 0.001963343, 0.001961518, 0.001962096" \
                    );
                }
                receiver_capacitance1_rise ("del_12x14_inv_1") {
                    values ( \
                        "0.00198188, 0.002013983, 0.002040094, 0.002065664, 0.002082674, 0.002112179, 0.002152965, 0.002171996, 0.002193214, 0.002201666, 0.002210334, 0.002213623, 0.002216929, 0.00221817", \
                        "0.002061235, 0.002078643, 0.00209368, 0.002110496, 0.002124238, 0.002144896, 0.00217517, 0.002187415, 0.002206274, 0.002214027, 0.002222109, 0.002225207, 0.002228336, 0.002229514", \
                        "0.002161176, 0.002163931, 0.002167195, 0.002171817, 0.002176373, 0.002184571, 0.002199989, 0.002208975, 0.002219573, 0.002221357, 0.002227828, 0.002230412, 0.002233081, 0.002234103", \
                        "0.002222051, 0.002218404, 0.00221617, 0.002214583, 0.002213992, 0.002214381, 0.002218447, 0.002222364, 0.002228463, 0.002232517, 0.002232656, 0.002232585, 0.002234733, 0.002235575", \
                        "0.002259585, 0.002252294, 0.002247398, 0.002242785, 0.00223958, 0.002235692, 0.002232553, 0.002232654, 0.002234784, 0.00223603, 0.002232615, 0.002234068, 0.002235708, 0.002236373", \
                        "0.002316215, 0.002306449, 0.002298531, 0.002290012, 0.002283138, 0.00227296, 0.002258231, 0.002251414, 0.002245906, 0.002244477, 0.002238435, 0.002236895, 0.00223736, 0.002237614", \
                        "0.002349097, 0.002337255, 0.002328308, 0.002318957, 0.002311414, 0.002299645, 0.002280151, 0.002269544, 0.002257047, 0.002252303, 0.002244536, 0.002241527, 0.002238875, 0.002238693", \
                        "0.002407801, 0.002388487, 0.002374476, 0.002360722, 0.002350468, 0.002335861, 0.002313008, 0.00229911, 0.002278745, 0.002270023, 0.002256144, 0.002251131, 0.002244339, 0.002241089", \
                        "0.002457737, 0.002432295, 0.002413266, 0.002394399, 0.002380646, 0.002361444, 0.002333714, 0.002318413, 0.002295182, 0.002282532, 0.002267031, 0.002258534, 0.002250122, 0.002245534", \
                        "0.002508263, 0.002476238, 0.002452588, 0.002429163, 0.002411712, 0.002387316, 0.002352729, 0.002334852, 0.002309589, 0.002295325, 0.00227609, 0.002267385, 0.002255308, 0.002250194", \
                        "0.002552841, 0.002516039, 0.002488478, 0.002460899, 0.002440195, 0.002411074, 0.002369716, 0.002348748, 0.0023209, 0.002305751, 0.00228414, 0.00227252, 0.002259807, 0.002257699", \
                        "0.002627716, 0.002584689, 0.002551459, 0.002517428, 0.002491421, 0.002454255, 0.0024006, 0.002373389, 0.002338941, 0.002321295, 0.002298709, 0.002283974, 0.002267693, 0.002262559" \
                    );
                }
                receiver_capacitance2_fall ("del_12x14_inv_1") {
                    values ( \
                        "0.002102321, 0.002099182, 0.002096728, 0.002094358, 0.002092098, 0.002089077, 0.002084571, 0.0020823, 0.002079613, 0.002078492, 0.002077303, 0.002076841, 0.002076367, 0.002076186", \
                        "0.002188637, 0.002170438, 0.002157623, 0.002145412, 0.002136848, 0.002124604, 0.002107825, 0.002099712, 0.002090141, 0.002086112, 0.002081791, 0.002080093, 0.002078351, 0.002077686", \
                        "0.002392564, 0.002340665, 0.002303419, 0.002267588, 0.002241664, 0.002206673, 0.002160642, 0.002138743, 0.002113357, 0.002102698, 0.002091257, 0.002086742, 0.002082084, 0.002080299", \
                        "0.002612393, 0.002520697, 0.002458804, 0.002401084, 0.002358604, 0.0023, 0.002220758, 0.002183168, 0.002139815, 0.002121546, 0.002101994, 0.002094229, 0.002086254, 0.002083195", \
                        "0.002775333, 0.002702145, 0.002621718, 0.002529551, 0.002467303, 0.002388193, 0.002279439, 0.002226602, 0.002165759, 0.002140181, 0.002112607, 0.00210168, 0.002090401, 0.002086075", \
                        "0.002862056, 0.002851922, 0.00283237, 0.002789552, 0.002730655, 0.002597998, 0.00240666, 0.00232411, 0.002224808, 0.002182394, 0.002136745, 0.002118733, 0.002099894, 0.00209266", \
                        "0.002868879, 0.002868172, 0.002865715, 0.002857385, 0.002840525, 0.002776611, 0.002535003, 0.002415077, 0.002282043, 0.002223941, 0.002160574, 0.002135434, 0.002109347, 0.002099225", \
                        "0.002870007, 0.00287039, 0.002870707, 0.002870973, 0.002870848, 0.0028674, 0.002800837, 0.002650251, 0.002405815, 0.002315833, 0.002214601, 0.002173524, 0.002130732, 0.002114246", \
                        "0.002869615, 0.002870045, 0.002870425, 0.002870864, 0.002871238, 0.002871696, 0.002862969, 0.002810859, 0.002532737, 0.002402028, 0.002267, 0.00221097, 0.002151826, 0.002128943", \
                        "0.002869062, 0.00286949, 0.002869875, 0.002870332, 0.002870736, 0.002871416, 0.002871801, 0.002861959, 0.002699929, 0.00250173, 0.002325072, 0.002253105, 0.002175923, 0.002145722", \
                        "0.002868592, 0.002869002, 0.002869375, 0.002869824, 0.002870227, 0.002870922, 0.002872205, 0.002871252, 0.002802313, 0.002624023, 0.002380644, 0.00229401, 0.002199741, 0.002162424", \
                        "0.002867909, 0.002868276, 0.002868615, 0.002869031, 0.00286941, 0.002870079, 0.002871456, 0.002872402, 0.002864384, 0.002798386, 0.002490855, 0.002372286, 0.002246301, 0.002195436" \
                    );
                }
                receiver_capacitance2_rise ("del_12x14_inv_1") {
                    values ( \
                        "0.002167109, 0.002124288, 0.002092235, 0.002060316, 0.002037075, 0.00200438, 0.001960804, 0.001941044, 0.00191943, 0.001910937, 0.001902303, 0.001899055, 0.001895796, 0.001894576", \
                        "0.002381574, 0.002303693, 0.002246757, 0.002190757, 0.002149362, 0.002092316, 0.002015225, 0.001979771, 0.001938826, 0.001922222, 0.001904945, 0.001898307, 0.001891577, 0.00188903", \
                        "0.002661262, 0.002636275, 0.002591331, 0.002507187, 0.002417775, 0.00229534, 0.002148292, 0.002078073, 0.001996504, 0.001963089, 0.00192667, 0.001912446, 0.001897887, 0.001892345", \
                        "0.002615066, 0.002618332, 0.002619262, 0.002615256, 0.002601965, 0.002538896, 0.002299442, 0.002189706, 0.002064164, 0.002010904, 0.001954306, 0.001931487, 0.001908031, 0.001899062", \
                        "0.002580013, 0.002587223, 0.002592026, 0.002596342, 0.002598556, 0.002593721, 0.00247454, 0.002303852, 0.002130522, 0.002058912, 0.001982026, 0.001950906, 0.001918685, 0.001906321", \
                        "0.002525798, 0.00253551, 0.002543379, 0.002551834, 0.002558648, 0.002568677, 0.002577379, 0.002539805, 0.002283083, 0.002166434, 0.002044772, 0.001995395, 0.001943534, 0.001923476", \
                        "0.002493974, 0.00250577, 0.002514676, 0.002523975, 0.002531472, 0.002543155, 0.002562263, 0.002568313, 0.002456696, 0.002273706, 0.002105309, 0.002038786, 0.001968194, 0.001940647", \
                        "0.002436333, 0.002455611, 0.002469588, 0.002483303, 0.002493519, 0.002508059, 0.002530762, 0.00254452, 0.002558733, 0.002512525, 0.002240249, 0.002134353, 0.002023441, 0.001979712", \
                        "0.002386873, 0.002412731, 0.002431593, 0.002450115, 0.002463837, 0.002482981, 0.002510582, 0.002525776, 0.00254858, 0.002554708, 0.002403467, 0.002227737, 0.00207686, 0.002017475", \
                        "0.002336634, 0.002368631, 0.002392255, 0.002415649, 0.002433071, 0.002457416, 0.002491891, 0.002509674, 0.002534732, 0.002548425, 0.002518096, 0.002357046, 0.002137049, 0.002060223", \
                        "0.002292233, 0.002329009, 0.002356547, 0.002384097, 0.002404775, 0.002433849, 0.002475105, 0.002495987, 0.002523655, 0.002538634, 0.002548237, 0.002468592, 0.002196085, 0.002102273", \
                        "0.002217585, 0.002260589, 0.002293798, 0.002327804, 0.002353789, 0.002390913, 0.002444479, 0.002471617, 0.002505911, 0.002522831, 0.002546272, 0.002544668, 0.002331769, 0.002184241" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_12x14_inv_1") {
                    values ( \
                        "0.02022633, 0.02460764, 0.02898831, 0.03483784, 0.0406866, 0.05238377, 0.0836194, 0.1148532, 0.1982513, 0.2816477, 0.5043423, 0.7270348, 1.321695, 1.916359", \
                        "0.0202156, 0.02460422, 0.02899096, 0.03485205, 0.04073485, 0.05242612, 0.08365465, 0.1148907, 0.1982849, 0.2816812, 0.5043768, 0.7270692, 1.321729, 1.916393", \
                        "0.02360037, 0.02705688, 0.03073539, 0.03588566, 0.0412382, 0.05242753, 0.08377786, 0.1149976, 0.1983814, 0.2817713, 0.5044555, 0.7271499, 1.321809, 1.916472", \
                        "0.03118684, 0.03393598, 0.03684564, 0.04109401, 0.04565375, 0.05543207, 0.08424084, 0.1150415, 0.1984693, 0.2818743, 0.5045619, 0.7272407, 1.321903, 1.916564", \
                        "0.03748888, 0.04114177, 0.04453171, 0.04833985, 0.05223153, 0.06081648, 0.08718513, 0.1158008, 0.1984892, 0.2819514, 0.5046736, 0.7273294, 1.321999, 1.916658", \
                        "0.05052667, 0.05507923, 0.05924151, 0.06433936, 0.06904808, 0.07765287, 0.09937201, 0.1244443, 0.1999818, 0.2819637, 0.5047514, 0.7275632, 1.322228, 1.916878", \
                        "0.06184773, 0.06733983, 0.07226207, 0.07823899, 0.08368769, 0.09356741, 0.1158691, 0.1378267, 0.2068753, 0.2839988, 0.5047847, 0.7276805, 1.322482, 1.917124", \
                        "0.08371078, 0.09116062, 0.09780679, 0.1057585, 0.1129119, 0.1256816, 0.1536517, 0.1769606, 0.2349913, 0.3024452, 0.5069404, 0.7276972, 1.322772, 1.917683", \
                        "0.101968, 0.1110932, 0.1192452, 0.1290324, 0.1378218, 0.1532916, 0.1866591, 0.2137197, 0.27267, 0.3321476, 0.5202739, 0.7300899, 1.322748, 1.917824", \
                        "0.1204471, 0.1311698, 0.1408079, 0.1524403, 0.1629418, 0.1813474, 0.2207004, 0.2519419, 0.3185157, 0.3746861, 0.5462563, 0.7434084, 1.322933, 1.917954", \
                        "0.1372141, 0.1492879, 0.1602169, 0.1734541, 0.185402, 0.2064824, 0.2514942, 0.2869315, 0.3611037, 0.4213942, 0.5799664, 0.7656449, 1.324332, 1.917895", \
                        "0.1677862, 0.1819226, 0.1948772, 0.2107393, 0.2251814, 0.2509657, 0.306253, 0.3495294, 0.4382542, 0.5084048, 0.6624797, 0.8280137, 1.346364, 1.918914" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
