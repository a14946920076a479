/* sky130_fd_sc_hd__inv_4_extracted_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__inv_4_extracted_tt") {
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
    lu_table_template ("del_14x16_inv_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.001056375, 0.00161275, 0.00340734, 0.00520193, 0.00809615, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.368812, 0.563059");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (12 and 43 of 288), 12 x 13 (1 and 6 of 1056), 14 x 16 (0 and 0 of 1560) */
        area : 6.256;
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.0167788; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, +0.000% fall */
            capacitance : 0.00960086;
            fall_capacitance : 0.009600523;
            rise_capacitance : 0.00960086;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.563059;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* side states none; slowest at the reference point: cell_rise none fall, cell_fall none rise; largest receiver capacitance there: rise none, fall none */
                cell_fall ("del_14x16_inv_4") {
                    values ( \
                        "0.01104413, 0.01157565, 0.01209732, 0.01372774, 0.01530164, 0.01776825, 0.02016902, 0.02493142, 0.03252036, 0.04006485, 0.05510534, 0.0793154, 0.1035066, 0.1518696, 0.307825, 0.4637678", \
                        "0.01485545, 0.01558446, 0.01627143, 0.01826234, 0.01994998, 0.0224381, 0.02488132, 0.02968574, 0.03731475, 0.04484948, 0.05992869, 0.08416834, 0.1083743, 0.1567527, 0.3127244, 0.4686723", \
                        "0.01748417, 0.01844478, 0.01935041, 0.02198047, 0.02428034, 0.02752134, 0.03036078, 0.03527254, 0.04291989, 0.05050093, 0.06551643, 0.08977866, 0.1139979, 0.1623888, 0.3183743, 0.4743268", \
                        "0.01930361, 0.02045634, 0.02154333, 0.02470201, 0.0274671, 0.03136493, 0.03477977, 0.04066467, 0.04859042, 0.05617155, 0.07125501, 0.095405, 0.1196343, 0.1680332, 0.3240282, 0.4799837", \
                        "0.0218961, 0.0234181, 0.0248521, 0.02901843, 0.03266696, 0.03781312, 0.04232219, 0.05008558, 0.06044225, 0.06919191, 0.08444311, 0.1086567, 0.1328331, 0.1810726, 0.3370745, 0.4930318", \
                        "0.02321271, 0.02504606, 0.02677377, 0.03178655, 0.03617629, 0.04236356, 0.04778345, 0.05708247, 0.06954419, 0.0800219, 0.0975779, 0.1219145, 0.1460714, 0.1941577, 0.3501376, 0.5060916", \
                        "0.02370896, 0.02613929, 0.02842967, 0.03507385, 0.04088645, 0.04907415, 0.05623827, 0.06856948, 0.0849703, 0.09876571, 0.1217914, 0.1517327, 0.1767957, 0.2249751, 0.3803152, 0.5362475", \
                        "0.02221478, 0.02514503, 0.02790447, 0.03591126, 0.04291646, 0.05277804, 0.06140998, 0.07625392, 0.09597797, 0.112553, 0.1401749, 0.1759876, 0.2057126, 0.2557727, 0.4105894, 0.5664686", \
                        "0.01491029, 0.01878035, 0.02242819, 0.03301438, 0.04228211, 0.05533978, 0.06677087, 0.08642001, 0.1125217, 0.1344317, 0.1708656, 0.2179555, 0.2568852, 0.3212206, 0.4820163, 0.6363172", \
                        "0.004661523, 0.009298968, 0.01367058, 0.02637231, 0.03749554, 0.0531875, 0.06693855, 0.09059859, 0.1220302, 0.148402, 0.1922386, 0.2488115, 0.2954767, 0.3723866, 0.5532902, 0.7082381", \
                        "-0.009207387, -0.003820137, 0.00126295, 0.01604012, 0.02900444, 0.04731793, 0.06337094, 0.09102831, 0.1278109, 0.1586806, 0.2099887, 0.2761298, 0.3306576, 0.4203058, 0.6302697, 0.7903028", \
                        "-0.02448561, -0.01844555, -0.01274672, 0.003847884, 0.01842284, 0.03903526, 0.05713276, 0.08833763, 0.1298853, 0.1647726, 0.2227711, 0.2975198, 0.3590955, 0.4602437, 0.696409, 0.8723331", \
                        "-0.04073962, -0.03413001, -0.02788232, -0.00966305, 0.006364948, 0.02905622, 0.04900366, 0.08341539, 0.1292804, 0.1678266, 0.2319548, 0.3146163, 0.3826548, 0.4943127, 0.7545887, 0.9480144", \
                        "-0.05772582, -0.05059305, -0.04384775, -0.02414925, -0.006798544, 0.01778343, 0.0394127, 0.07678114, 0.1266343, 0.168576, 0.2383909, 0.3283639, 0.4024173, 0.5239296, 0.8066675, 1.016415" \
                    );
                }
                cell_rise ("del_14x16_inv_4") {
                    values ( \
                        "0.01865023, 0.01987417, 0.02108149, 0.02487362, 0.02856142, 0.03434963, 0.04000751, 0.05109783, 0.06867253, 0.08607535, 0.1206732, 0.176256, 0.2317463, 0.34263, 0.700078, 1.057458", \
                        "0.02427614, 0.02541516, 0.02654877, 0.03017274, 0.03375508, 0.03945969, 0.04506767, 0.05620819, 0.0739058, 0.09142164, 0.1261818, 0.1819158, 0.2374922, 0.3484694, 0.7060225, 1.063438", \
                        "0.03118333, 0.03237982, 0.03346344, 0.03695417, 0.04044021, 0.04603769, 0.0516048, 0.06265739, 0.08028743, 0.09783365, 0.1326733, 0.1885115, 0.2441602, 0.3552229, 0.7128811, 1.070334", \
                        "0.03670877, 0.03824555, 0.03969306, 0.04390548, 0.04737808, 0.0528882, 0.05839104, 0.06936626, 0.08696564, 0.1044146, 0.1392738, 0.1951736, 0.2508676, 0.3619969, 0.7197458, 1.077233", \
                        "0.0474529, 0.04948112, 0.05138784, 0.05690816, 0.06173339, 0.06854747, 0.07447497, 0.08528891, 0.1027389, 0.1201565, 0.1547997, 0.2107136, 0.2664549, 0.3776794, 0.7355906, 1.093148", \
                        "0.05651609, 0.0589722, 0.06127939, 0.06794557, 0.07375459, 0.08192329, 0.08908323, 0.1014599, 0.1188181, 0.136152, 0.1707993, 0.2264452, 0.2821848, 0.393442, 0.7514644, 1.109077", \
                        "0.07398738, 0.07726866, 0.08035265, 0.08925997, 0.09700755, 0.1078723, 0.1173476, 0.1336093, 0.155264, 0.1735249, 0.2079575, 0.2635522, 0.3190933, 0.430012, 0.7881495, 1.145849", \
                        "0.08885389, 0.09279936, 0.09651338, 0.1072699, 0.1166512, 0.1298087, 0.1412698, 0.1609017, 0.1869158, 0.2087771, 0.2454731, 0.3008775, 0.3563343, 0.466879, 0.8249526, 1.182679", \
                        "0.1184726, 0.1235721, 0.1283958, 0.1424737, 0.1548418, 0.1722938, 0.1875557, 0.2137249, 0.2483054, 0.277219, 0.3252418, 0.3875016, 0.4427634, 0.55337, 0.9100626, 1.267752", \
                        "0.144842, 0.1508042, 0.1564572, 0.1730459, 0.1877242, 0.2085745, 0.2268964, 0.2584523, 0.3002584, 0.3352128, 0.3930802, 0.4675969, 0.5292849, 0.6399651, 0.9955874, 1.353207", \
                        "0.1731124, 0.1798743, 0.1862966, 0.2052164, 0.2220453, 0.246091, 0.2673455, 0.3041454, 0.3531446, 0.3941808, 0.4621249, 0.5493314, 0.6211674, 0.7400586, 1.096195, 1.452018", \
                        "0.1999721, 0.2074022, 0.2144682, 0.2353401, 0.2539782, 0.2807158, 0.3044529, 0.3457513, 0.4010539, 0.4474943, 0.5244955, 0.6232514, 0.7043555, 0.8377127, 1.196075, 1.550883", \
                        "0.2258711, 0.2338788, 0.2415093, 0.2640805, 0.2842874, 0.3133596, 0.3392777, 0.3845293, 0.4454021, 0.4967416, 0.5819914, 0.691423, 0.7811295, 0.928248, 1.296019, 1.652181", \
                        "0.2510708, 0.2596004, 0.2677248, 0.2918099, 0.3134222, 0.3445806, 0.3724066, 0.4212019, 0.4871121, 0.5428907, 0.6357825, 0.7551001, 0.8529191, 1.012993, 1.396181, 1.752095" \
                    );
                }
                fall_transition ("del_14x16_inv_4") {
                    values ( \
                        "0.004839803, 0.00542562, 0.006012553, 0.007906249, 0.009800569, 0.01286033, 0.01592439, 0.02204093, 0.03189388, 0.04175407, 0.06146813, 0.09326684, 0.1250645, 0.1886607, 0.3937903, 0.5989206", \
                        "0.007096459, 0.007582991, 0.007949742, 0.009291708, 0.0107899, 0.01340634, 0.01618162, 0.02203587, 0.03190464, 0.04179378, 0.0614982, 0.09329463, 0.125091, 0.1886855, 0.3938128, 0.598942", \
                        "0.009560977, 0.01017743, 0.01076213, 0.01249171, 0.01403805, 0.01615321, 0.01843324, 0.02347114, 0.03237545, 0.04181586, 0.06155509, 0.09333882, 0.1251302, 0.1887187, 0.3938372, 0.5989692", \
                        "0.01182604, 0.01254767, 0.0132308, 0.01523062, 0.01700861, 0.01957679, 0.0218533, 0.02617971, 0.03418295, 0.04291347, 0.06161161, 0.0933846, 0.125171, 0.1887492, 0.3938675, 0.5989935", \
                        "0.01649721, 0.01743434, 0.01831284, 0.02086466, 0.023106, 0.02630864, 0.02916484, 0.03420531, 0.04114827, 0.04841782, 0.06480418, 0.09402482, 0.1251554, 0.1888119, 0.3939453, 0.5990669", \
                        "0.02064639, 0.02177229, 0.02282532, 0.02586506, 0.02851778, 0.03227466, 0.0356065, 0.04146636, 0.04943796, 0.05634835, 0.07072536, 0.09743227, 0.1265644, 0.188987, 0.3940382, 0.5991439", \
                        "0.02906542, 0.03055913, 0.03195064, 0.03596207, 0.03943353, 0.0443044, 0.04858084, 0.0559786, 0.0660117, 0.07464384, 0.08949433, 0.1116608, 0.136821, 0.1927876, 0.3942888, 0.5993319", \
                        "0.03654751, 0.03834852, 0.04002553, 0.04485668, 0.04902146, 0.05486249, 0.05995266, 0.06871727, 0.08052391, 0.09057947, 0.107788, 0.1308698, 0.1527613, 0.2033053, 0.3946714, 0.5995282", \
                        "0.051903, 0.05427335, 0.05650486, 0.06288239, 0.06838794, 0.07608553, 0.08277443, 0.09424601, 0.1095085, 0.1224, 0.1442184, 0.173089, 0.1977069, 0.2409891, 0.4081881, 0.6015239", \
                        "0.06574982, 0.06859181, 0.07125394, 0.07891457, 0.08555384, 0.09480691, 0.1028433, 0.116584, 0.1348167, 0.1501569, 0.1759209, 0.2097557, 0.2383913, 0.2868851, 0.4363409, 0.6144535", \
                        "0.08059711, 0.08391369, 0.08701224, 0.09593786, 0.1036834, 0.1144849, 0.1239013, 0.1399646, 0.1612212, 0.1790582, 0.2088816, 0.2478503, 0.2805074, 0.3356994, 0.4796, 0.6429675", \
                        "0.09465451, 0.09836693, 0.1018388, 0.1118887, 0.1206211, 0.1328317, 0.1434534, 0.1615954, 0.1855667, 0.2056823, 0.2391946, 0.2827976, 0.3191861, 0.3803115, 0.5304914, 0.6805217", \
                        "0.1081667, 0.1122171, 0.116015, 0.1270672, 0.1366886, 0.1501676, 0.1618868, 0.1819547, 0.2084509, 0.2306635, 0.2675638, 0.3154042, 0.3552985, 0.4220945, 0.584356, 0.7247918", \
                        "0.1212499, 0.1255923, 0.1297242, 0.1416718, 0.1520903, 0.1667591, 0.1795302, 0.2013541, 0.2302181, 0.2543444, 0.2944211, 0.3463422, 0.3895114, 0.4614228, 0.6354357, 0.7743678" \
                    );
                }
                receiver_capacitance1_fall ("del_14x16_inv_4") {
                    values ( \
                        "0.007027667, 0.007032494, 0.007047599, 0.007082636, 0.007124177, 0.007178019, 0.007219578, 0.00727849, 0.007335673, 0.007369814, 0.007408312, 0.007438076, 0.007468383, 0.007468738, 0.007484927, 0.007490104", \
                        "0.007276639, 0.007283203, 0.007289226, 0.007312805, 0.007319091, 0.007336197, 0.007337063, 0.007366268, 0.007399308, 0.007421757, 0.007449908, 0.007473952, 0.007487078, 0.007500977, 0.007516217, 0.007521237", \
                        "0.007380406, 0.007384246, 0.007387793, 0.007400689, 0.007405419, 0.007415113, 0.007422314, 0.007432368, 0.007434976, 0.007449624, 0.007469703, 0.007488557, 0.007499562, 0.007511786, 0.007525878, 0.007530679", \
                        "0.00743334, 0.007435776, 0.00743808, 0.007444492, 0.007449756, 0.007456381, 0.007461345, 0.007468061, 0.007473868, 0.007467466, 0.00748226, 0.007497227, 0.007506489, 0.007517244, 0.007530259, 0.007534843", \
                        "0.007495844, 0.007497352, 0.007497349, 0.007499712, 0.007501973, 0.007505038, 0.007507452, 0.007510832, 0.007513589, 0.007514476, 0.007500666, 0.007509873, 0.007516209, 0.007524265, 0.007535098, 0.007539208", \
                        "0.007528098, 0.007528123, 0.007528227, 0.007528669, 0.007529278, 0.007530367, 0.007531433, 0.007533293, 0.007534337, 0.007534566, 0.007533177, 0.007518114, 0.00752254, 0.00752862, 0.007537639, 0.007541316", \
                        "0.007566007, 0.007565385, 0.007566026, 0.007563461, 0.007562464, 0.007561365, 0.007560649, 0.007559845, 0.007563422, 0.007558493, 0.00755669, 0.007556627, 0.007548322, 0.007535225, 0.007541103, 0.007543921", \
                        "0.007585426, 0.007584593, 0.007583838, 0.00758177, 0.007580144, 0.007578137, 0.007576634, 0.007574533, 0.0075725, 0.007571158, 0.007568931, 0.007565447, 0.007561774, 0.007539691, 0.007543399, 0.007545517", \
                        "0.007609341, 0.007608391, 0.00760748, 0.007604887, 0.007602687, 0.007599749, 0.007597371, 0.007593685, 0.007589751, 0.007587269, 0.007584026, 0.007580408, 0.007577341, 0.007571716, 0.007547114, 0.007555867", \
                        "0.007622718, 0.007621751, 0.007620831, 0.007618166, 0.007615864, 0.007612719, 0.007610095, 0.007605944, 0.007601149, 0.007597724, 0.007593116, 0.007588582, 0.007585547, 0.007580642, 0.007558055, 0.007565775", \
                        "0.007632028, 0.00763112, 0.007630258, 0.007627709, 0.007625463, 0.007622333, 0.007619667, 0.007615331, 0.007610157, 0.007606362, 0.007601043, 0.007595706, 0.007592241, 0.007587145, 0.007575473, 0.007572157", \
                        "0.007638095, 0.007637259, 0.007636459, 0.007634075, 0.007631944, 0.007628927, 0.007626317, 0.00762388, 0.007617759, 0.007612705, 0.007607006, 0.007601143, 0.00759734, 0.007592133, 0.007581108, 0.007576737", \
                        "0.007642386, 0.007641615, 0.007640873, 0.007638649, 0.00763664, 0.007633765, 0.007631247, 0.007627012, 0.007621718, 0.007617657, 0.007611734, 0.007605522, 0.0076014, 0.007595995, 0.007585466, 0.007583492", \
                        "0.007645588, 0.007644877, 0.007644185, 0.007642108, 0.007640216, 0.007637486, 0.007635072, 0.00763096, 0.007625738, 0.007621663, 0.007615629, 0.007609165, 0.007604824, 0.007599138, 0.007588822, 0.007586599" \
                    );
                }
                receiver_capacitance1_rise ("del_14x16_inv_4") {
                    values ( \
                        "0.007171141, 0.007252479, 0.007327434, 0.007530884, 0.007687308, 0.007870777, 0.007986708, 0.008155022, 0.008300087, 0.008378565, 0.008459999, 0.008517919, 0.008561637, 0.008573048, 0.008600311, 0.00860876", \
                        "0.007730498, 0.007762707, 0.007797458, 0.007890232, 0.007975679, 0.008084618, 0.00816981, 0.008288117, 0.0084054, 0.008446436, 0.008517371, 0.008569574, 0.008595257, 0.008620514, 0.00864611, 0.008654092", \
                        "0.00809448, 0.008104586, 0.008115507, 0.00815382, 0.008193033, 0.008251887, 0.008302544, 0.00838045, 0.008460399, 0.008508282, 0.008545598, 0.008590498, 0.008613252, 0.008636058, 0.008659606, 0.008667039", \
                        "0.008329423, 0.008328293, 0.008328668, 0.008336455, 0.008350158, 0.008376954, 0.008404311, 0.008452333, 0.00850822, 0.008544831, 0.008586818, 0.008604014, 0.008623911, 0.0086443, 0.008665821, 0.008672712", \
                        "0.00866311, 0.008647959, 0.008635297, 0.008606679, 0.008589967, 0.008576803, 0.00857292, 0.008577063, 0.008593114, 0.008608678, 0.008631182, 0.008650387, 0.008658799, 0.00865648, 0.008673466, 0.008679132", \
                        "0.008861455, 0.008839917, 0.008820893, 0.008772148, 0.008739925, 0.008707416, 0.00868759, 0.008665021, 0.008658023, 0.008658459, 0.008665103, 0.008674331, 0.008679293, 0.008665778, 0.008678424, 0.008682896", \
                        "0.009148483, 0.009116504, 0.009089685, 0.009024235, 0.008976739, 0.008920089, 0.008878739, 0.008823443, 0.00877395, 0.008747582, 0.008726289, 0.008716297, 0.008712883, 0.008709206, 0.008687422, 0.00868915", \
                        "0.009354022, 0.009306174, 0.009266885, 0.009176407, 0.00911691, 0.009051408, 0.009005348, 0.008938276, 0.008871702, 0.008831173, 0.008786766, 0.008756131, 0.008742375, 0.008730044, 0.00869603, 0.008694896", \
                        "0.009747592, 0.009668523, 0.009603123, 0.009453578, 0.00935395, 0.009251421, 0.009184418, 0.009099371, 0.009018422, 0.008965438, 0.008897593, 0.008839141, 0.008808066, 0.008776835, 0.008742926, 0.008717426", \
                        "0.01007001, 0.009969237, 0.009884727, 0.009685845, 0.009554709, 0.009416311, 0.009325924, 0.009213498, 0.009113632, 0.009053279, 0.008976747, 0.008904861, 0.008862754, 0.008819279, 0.008766072, 0.008747146", \
                        "0.01037669, 0.01026036, 0.01016105, 0.009921614, 0.009759855, 0.009586343, 0.009471807, 0.009328784, 0.009203411, 0.009130859, 0.009044611, 0.008964966, 0.008915491, 0.008857765, 0.008789503, 0.008765087", \
                        "0.01062872, 0.01050434, 0.01039625, 0.01012892, 0.00994349, 0.009740918, 0.009605414, 0.009434652, 0.009284427, 0.00919837, 0.009099632, 0.009013251, 0.008962431, 0.008893877, 0.00881098, 0.00878096", \
                        "0.01083727, 0.01071021, 0.01059775, 0.01031253, 0.01010932, 0.009882966, 0.00972937, 0.00953373, 0.009360223, 0.009260804, 0.009148286, 0.009053907, 0.008996925, 0.008925941, 0.008830996, 0.008795672", \
                        "0.01101051, 0.01088569, 0.01077121, 0.01047585, 0.01025979, 0.01001428, 0.009845161, 0.0096287, 0.009432157, 0.009319907, 0.009193392, 0.009089843, 0.009029428, 0.008954515, 0.008849903, 0.008809619" \
                    );
                }
                receiver_capacitance2_fall ("del_14x16_inv_4") {
                    values ( \
                        "0.008159829, 0.008151957, 0.008145581, 0.008131372, 0.008120741, 0.008108188, 0.008098928, 0.008086108, 0.008073954, 0.008066863, 0.008059097, 0.008053304, 0.008051258, 0.008047569, 0.008044621, 0.008043687", \
                        "0.008831345, 0.008751545, 0.008687246, 0.008544459, 0.008456191, 0.008367411, 0.008312919, 0.008244777, 0.008187052, 0.008155152, 0.008120861, 0.008095256, 0.008082391, 0.008069496, 0.00805611, 0.008051861", \
                        "0.009599738, 0.009447343, 0.00932179, 0.009036079, 0.008856165, 0.008674445, 0.008560753, 0.008425995, 0.008315613, 0.008254786, 0.008189921, 0.008141674, 0.008117436, 0.008093086, 0.008067715, 0.008059627", \
                        "0.01027037, 0.01006747, 0.009898008, 0.009503126, 0.009245234, 0.008978907, 0.008810088, 0.008608541, 0.008442497, 0.00835408, 0.008258406, 0.008187521, 0.008151973, 0.008116273, 0.008079042, 0.008067149", \
                        "0.01123286, 0.01111919, 0.01098668, 0.01049687, 0.01006635, 0.009635774, 0.009360282, 0.009020943, 0.008734615, 0.008578986, 0.008415416, 0.008292595, 0.008231065, 0.008169303, 0.008104867, 0.008084269", \
                        "0.01147282, 0.01144238, 0.01140035, 0.01117821, 0.01084706, 0.0102713, 0.00986754, 0.009411271, 0.009018597, 0.008801115, 0.008568287, 0.008396873, 0.008309669, 0.008222049, 0.008130553, 0.008101288", \
                        "0.01154102, 0.01154043, 0.01153907, 0.01152445, 0.01148031, 0.01130888, 0.0110097, 0.01029073, 0.009629246, 0.009289433, 0.00891486, 0.008630503, 0.008486701, 0.008342506, 0.008189359, 0.008140239", \
                        "0.01154904, 0.01154958, 0.01155003, 0.01155056, 0.01154765, 0.0115222, 0.01144558, 0.01108267, 0.01024997, 0.00974301, 0.009245289, 0.008859401, 0.008661122, 0.008461434, 0.008247807, 0.008179023", \
                        "0.01155138, 0.01155216, 0.01155291, 0.01155503, 0.01155679, 0.01155887, 0.01155901, 0.01153705, 0.0113299, 0.01086969, 0.00996203, 0.009358938, 0.009048812, 0.008726092, 0.008380944, 0.008267759", \
                        "0.01154929, 0.01155013, 0.01155092, 0.01155322, 0.01155519, 0.01155786, 0.01156003, 0.01156226, 0.01153834, 0.01141217, 0.01077015, 0.009826212, 0.009414053, 0.008983402, 0.008511649, 0.008355221", \
                        "0.01154693, 0.01154772, 0.01154847, 0.01155071, 0.01155269, 0.01155544, 0.01155777, 0.01156148, 0.01156359, 0.01154557, 0.01131652, 0.01044364, 0.009814266, 0.009267379, 0.008657362, 0.008454823", \
                        "0.01154506, 0.0115458, 0.0115465, 0.01154861, 0.01155051, 0.0115532, 0.01155551, 0.01155933, 0.01156376, 0.0115641, 0.01150082, 0.01099298, 0.01026567, 0.009537932, 0.008802007, 0.008553109", \
                        "0.01154369, 0.01154436, 0.01154502, 0.011547, 0.0115488, 0.01155138, 0.01155363, 0.01155741, 0.01156207, 0.01156519, 0.01155205, 0.01130926, 0.01073477, 0.00980248, 0.008943543, 0.008648253", \
                        "0.01154249, 0.01154313, 0.01154373, 0.01154558, 0.01154728, 0.01154974, 0.01155192, 0.01155561, 0.01156027, 0.01156381, 0.01156438, 0.01146019, 0.0110854, 0.01009086, 0.009081996, 0.008743679" \
                    );
                }
                receiver_capacitance2_rise ("del_14x16_inv_4") {
                    values ( \
                        "0.00909183, 0.008947676, 0.00882501, 0.008527181, 0.008322431, 0.008099772, 0.007954378, 0.007773504, 0.007623726, 0.007544749, 0.007464249, 0.007407943, 0.00738191, 0.007355115, 0.007329301, 0.007321346", \
                        "0.01069725, 0.01041849, 0.01015573, 0.009553876, 0.009168588, 0.00876079, 0.008494685, 0.008168472, 0.007894902, 0.007750124, 0.007595464, 0.007484027, 0.007429606, 0.007376186, 0.007321955, 0.007304975", \
                        "0.01099583, 0.01096158, 0.01091118, 0.01061442, 0.01016052, 0.009499614, 0.009103707, 0.008626969, 0.008221961, 0.008000913, 0.007770464, 0.007598443, 0.00751336, 0.007429044, 0.00734258, 0.007315329", \
                        "0.01080714, 0.01080691, 0.01080389, 0.010765, 0.01065052, 0.01026279, 0.009754277, 0.009071255, 0.008543892, 0.008253428, 0.007942896, 0.007716701, 0.007601699, 0.007487013, 0.007368624, 0.007331148", \
                        "0.01049923, 0.01051422, 0.01052669, 0.0105547, 0.01056977, 0.01056746, 0.01050936, 0.01013712, 0.009281371, 0.008817928, 0.008342239, 0.007984061, 0.007803636, 0.007624466, 0.007433645, 0.007372786", \
                        "0.01031166, 0.01033307, 0.01035196, 0.01040035, 0.01043224, 0.01046388, 0.01047971, 0.01044354, 0.01004742, 0.009422508, 0.008728839, 0.008250018, 0.008005847, 0.007762139, 0.007500481, 0.007416511", \
                        "0.0100353, 0.01006718, 0.01009391, 0.0101591, 0.01020638, 0.0102627, 0.01030374, 0.01035816, 0.01039088, 0.01031307, 0.009709601, 0.008842003, 0.008459805, 0.008069104, 0.007654764, 0.007518671", \
                        "0.009834427, 0.009882189, 0.009921399, 0.01001166, 0.01007097, 0.01013621, 0.01018272, 0.01024866, 0.01031419, 0.01034656, 0.0102439, 0.009503698, 0.008897345, 0.00837028, 0.007806729, 0.007620203", \
                        "0.009445521, 0.009524513, 0.009589856, 0.009740858, 0.009838705, 0.009941024, 0.01000784, 0.01009255, 0.01017304, 0.0102256, 0.01029067, 0.01026794, 0.009956072, 0.009046592, 0.008141538, 0.007849769", \
                        "0.009125182, 0.009225892, 0.009310341, 0.00950907, 0.009640077, 0.00977829, 0.009868512, 0.00998065, 0.01008012, 0.01014014, 0.01021606, 0.01028246, 0.01026875, 0.009799759, 0.008468051, 0.00806827", \
                        "0.008819758, 0.008936036, 0.009035288, 0.009274581, 0.009436224, 0.00960957, 0.009723959, 0.009866728, 0.009991756, 0.01006401, 0.01014975, 0.01022856, 0.01027257, 0.01019573, 0.008836379, 0.008318643", \
                        "0.008568498, 0.008692828, 0.008800878, 0.009068061, 0.009253384, 0.009455805, 0.009591173, 0.009761701, 0.009911613, 0.009997401, 0.01009569, 0.01018146, 0.01023427, 0.01027117, 0.009251933, 0.008562951", \
                        "0.008360561, 0.008487569, 0.008599988, 0.008885072, 0.009088172, 0.009314387, 0.009467857, 0.009663282, 0.009836494, 0.009935666, 0.01004777, 0.01014159, 0.01019808, 0.01026292, 0.009680011, 0.008805159", \
                        "0.008187676, 0.008313442, 0.008426892, 0.008722137, 0.008938087, 0.009183461, 0.009352462, 0.009570155, 0.009764989, 0.009877007, 0.01000313, 0.01010617, 0.01016616, 0.01023935, 0.009978057, 0.009065096" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_14x16_inv_4") {
                    values ( \
                        "0.01218554, 0.01364796, 0.01511009, 0.01983212, 0.02454289, 0.03213531, 0.03972849, 0.05491039, 0.07939075, 0.1038723, 0.1528297, 0.2317853, 0.3107409, 0.4686481, 0.9779772, 1.487306", \
                        "0.01220621, 0.01365196, 0.01511132, 0.01982745, 0.02454377, 0.03214751, 0.03977357, 0.05494501, 0.07943427, 0.1039103, 0.1528662, 0.2318216, 0.3107766, 0.4686829, 0.9780109, 1.48734", \
                        "0.01469537, 0.01576964, 0.01689396, 0.02079183, 0.02496933, 0.0321452, 0.03974972, 0.05495136, 0.07946833, 0.1039546, 0.1529152, 0.2318626, 0.310819, 0.4687245, 0.978051, 1.487379", \
                        "0.01817821, 0.01900869, 0.01992167, 0.02324291, 0.02694887, 0.03342357, 0.04030532, 0.05494896, 0.07946416, 0.1040228, 0.1529698, 0.2319065, 0.3108608, 0.4687617, 0.9780918, 1.487417", \
                        "0.02427612, 0.02566016, 0.02697556, 0.03087171, 0.03383538, 0.03902797, 0.04483683, 0.05758217, 0.08006571, 0.1039582, 0.1531013, 0.2320174, 0.3109556, 0.468867, 0.9781871, 1.487513", \
                        "0.02958834, 0.03119357, 0.03270035, 0.03712596, 0.0410711, 0.04661713, 0.05150669, 0.06272936, 0.08324127, 0.1055038, 0.1529801, 0.2321703, 0.3110985, 0.468954, 0.9782777, 1.487606", \
                        "0.04030821, 0.0424185, 0.04438779, 0.0500473, 0.05497658, 0.06200349, 0.06826062, 0.07926176, 0.09601829, 0.1151319, 0.1575733, 0.2324285, 0.3110724, 0.4692597, 0.9784982, 1.487824", \
                        "0.04942883, 0.05201047, 0.05440898, 0.06127288, 0.0672087, 0.07551336, 0.08277248, 0.09549813, 0.1129871, 0.1295749, 0.1676733, 0.2371305, 0.3119912, 0.4695905, 0.9786929, 1.488083", \
                        "0.06686947, 0.07034517, 0.07359286, 0.08296554, 0.09101003, 0.1021281, 0.1117252, 0.128157, 0.1500282, 0.1688854, 0.2020204, 0.2610487, 0.3274885, 0.4726661, 0.9793267, 1.488659", \
                        "0.08160025, 0.08576602, 0.08967271, 0.1010591, 0.1108892, 0.1245979, 0.1363887, 0.1562832, 0.1823927, 0.20447, 0.2420354, 0.2953619, 0.3546535, 0.4882392, 0.9798548, 1.489091", \
                        "0.09686261, 0.1016351, 0.106151, 0.1193858, 0.1309583, 0.1471856, 0.161204, 0.1849377, 0.2157727, 0.2413105, 0.2842165, 0.3415402, 0.3946017, 0.5163947, 0.9819142, 1.490197", \
                        "0.1110535, 0.1163155, 0.1213049, 0.1360137, 0.149041, 0.1674476, 0.183479, 0.2105955, 0.2458805, 0.2749153, 0.323086, 0.3861977, 0.4402236, 0.5520922, 0.9934019, 1.490883", \
                        "0.1245749, 0.1302067, 0.1356086, 0.15156, 0.1658123, 0.1860835, 0.2038533, 0.2341373, 0.2735463, 0.3060255, 0.3592238, 0.4281068, 0.4863491, 0.5932193, 1.012385, 1.492514", \
                        "0.1376482, 0.1436285, 0.1493432, 0.1663628, 0.1816657, 0.2035609, 0.2228718, 0.2559996, 0.2993612, 0.3349287, 0.3931623, 0.4676244, 0.5301692, 0.6379455, 1.036874, 1.502366" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
