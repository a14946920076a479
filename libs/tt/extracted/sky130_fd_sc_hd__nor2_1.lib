/* sky130_fd_sc_hd__nor2_1_extracted_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__nor2_1_extracted_tt") {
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
    lu_table_template ("del_12x14_nor2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
        index_2 ("0.0005, 0.00083964, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101625, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (13 and 55 of 576), 11 x 13 (0 and 1 of 1920), 12 x 14 (0 and 0 of 2288) */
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00656009; state rise B=0, fall B=0 (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.158% rise, -0.000% fall */
            capacitance : 0.002455511;
            fall_capacitance : 0.002455511;
            rise_capacitance : 0.002445797;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00656009; state rise A=0, fall A=0 (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, -0.000% fall */
            capacitance : 0.002500688;
            fall_capacitance : 0.002500688;
            rise_capacitance : 0.002500677;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A|B))";
            max_capacitance : 0.0860695;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* side states B=0; slowest at the reference point: cell_rise B=0 fall, cell_fall B=0 rise; largest receiver capacitance there: rise B=0, fall B=0 */
                cell_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.01809225, 0.01937377, 0.02061168, 0.02206625, 0.02349572, 0.02630557, 0.0327563, 0.03907194, 0.0537291, 0.06823737, 0.1022422, 0.1361303, 0.2159053, 0.2956003", \
                        "0.02300902, 0.02425127, 0.02547919, 0.02691002, 0.02832492, 0.03111439, 0.03754511, 0.04381651, 0.05848279, 0.07299714, 0.1070088, 0.1408999, 0.2206765, 0.3003747", \
                        "0.03323728, 0.03483106, 0.03633966, 0.03802487, 0.03962497, 0.04261511, 0.04897724, 0.05523112, 0.0698468, 0.08433022, 0.1182474, 0.15214, 0.2319201, 0.3116175", \
                        "0.04099334, 0.04306971, 0.04503129, 0.04722378, 0.04930677, 0.05319648, 0.06131638, 0.06840564, 0.08312041, 0.09756805, 0.1313181, 0.1651972, 0.2449653, 0.3246588", \
                        "0.0466278, 0.04910528, 0.05145051, 0.05407332, 0.0565645, 0.06121668, 0.07091082, 0.07935414, 0.09631774, 0.1109113, 0.1447683, 0.1783077, 0.2580543, 0.337736", \
                        "0.05538514, 0.05863085, 0.0617125, 0.06515624, 0.06842811, 0.07454811, 0.08729158, 0.09838856, 0.1205484, 0.1391955, 0.1755871, 0.209271, 0.2883416, 0.3679618", \
                        "0.06079446, 0.06468354, 0.06837477, 0.0725039, 0.07643131, 0.08377234, 0.09907808, 0.1123994, 0.1389581, 0.1612519, 0.2044941, 0.2401748, 0.3190718, 0.398347", \
                        "0.06655063, 0.07166157, 0.07651344, 0.08196563, 0.08713397, 0.09682611, 0.1170338, 0.1346334, 0.1696608, 0.1989946, 0.2556434, 0.3017925, 0.3903023, 0.4692926", \
                        "0.06697072, 0.07309699, 0.07892886, 0.08546833, 0.09169123, 0.1033419, 0.1276567, 0.1488345, 0.1909989, 0.2262601, 0.2942024, 0.3497758, 0.4549035, 0.5406559", \
                        "0.06354154, 0.07070919, 0.0775052, 0.08515764, 0.09242353, 0.1060521, 0.1345061, 0.1592904, 0.2086387, 0.2499192, 0.3293172, 0.3941297, 0.5169881, 0.6158581", \
                        "0.0572962, 0.06539011, 0.07307194, 0.08169788, 0.08990855, 0.1053002, 0.1374556, 0.1654797, 0.2212868, 0.2679448, 0.3573334, 0.4304482, 0.5691946, 0.6805183", \
                        "0.03933826, 0.04900585, 0.05823699, 0.06857413, 0.07843764, 0.09694287, 0.1356083, 0.169333, 0.236549, 0.2927487, 0.4004148, 0.4883067, 0.6542448, 0.7878939" \
                    );
                }
                cell_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.06389882, 0.06940331, 0.07485219, 0.08122113, 0.08754195, 0.1000781, 0.1292981, 0.1582615, 0.2261509, 0.2937967, 0.4530239, 0.612095, 0.9870986, 1.362024", \
                        "0.06851047, 0.07397018, 0.0794005, 0.08576712, 0.09210266, 0.1046912, 0.1340928, 0.1632308, 0.2314274, 0.2992717, 0.4587579, 0.6179623, 0.9931141, 1.368111", \
                        "0.0809639, 0.08631824, 0.09161413, 0.09788936, 0.1041498, 0.1166313, 0.1459172, 0.1750551, 0.2434248, 0.3114588, 0.4712844, 0.6307028, 1.00613, 1.381262", \
                        "0.09486507, 0.1001776, 0.1054687, 0.1116423, 0.1178541, 0.1302589, 0.1593899, 0.1884357, 0.2566892, 0.3247103, 0.4846464, 0.6441998, 1.019839, 1.395095", \
                        "0.1082703, 0.1136034, 0.1189166, 0.1251333, 0.1313336, 0.1436844, 0.1727365, 0.2018237, 0.2698537, 0.337831, 0.4977338, 0.657297, 1.033079, 1.40843", \
                        "0.1342231, 0.1407191, 0.1468851, 0.1540349, 0.1609642, 0.1741708, 0.2033011, 0.232216, 0.300225, 0.3681023, 0.5279235, 0.6874785, 1.063196, 1.438684", \
                        "0.1568351, 0.1641855, 0.1712084, 0.1791545, 0.1867098, 0.201334, 0.2333234, 0.2626296, 0.3306443, 0.3984937, 0.558236, 0.717767, 1.093522, 1.468879", \
                        "0.200849, 0.2102729, 0.2191569, 0.2290699, 0.2384892, 0.256052, 0.2937146, 0.3278306, 0.4005762, 0.4685871, 0.6283894, 0.7878973, 1.163661, 1.539074", \
                        "0.23766, 0.2490362, 0.2597063, 0.2715534, 0.2827375, 0.3033683, 0.3468066, 0.3853066, 0.4657615, 0.5382448, 0.6985946, 0.8581997, 1.234018, 1.609461", \
                        "0.2750629, 0.2883958, 0.3008982, 0.3147567, 0.3278092, 0.3519931, 0.4016945, 0.4452419, 0.5343346, 0.6130661, 0.7793773, 0.9392333, 1.31523, 1.690724", \
                        "0.3094108, 0.3244134, 0.338485, 0.3540909, 0.3687935, 0.3960091, 0.4517524, 0.5001403, 0.5977655, 0.6826621, 0.8590163, 1.020149, 1.396477, 1.772065", \
                        "0.373616, 0.3912544, 0.4078473, 0.4262762, 0.4436828, 0.4759874, 0.5424322, 0.5994276, 0.7133532, 0.8102386, 1.006544, 1.179954, 1.558865, 1.934807" \
                    );
                }
                fall_transition ("del_12x14_nor2_1") {
                    values ( \
                        "0.01328118, 0.01475288, 0.01622132, 0.01793664, 0.01963375, 0.02302233, 0.03098424, 0.03893181, 0.05769741, 0.07649051, 0.1208695, 0.1652729, 0.2700184, 0.3747647", \
                        "0.01331474, 0.0146995, 0.01609213, 0.01775556, 0.01943007, 0.02284689, 0.03090887, 0.03893038, 0.05772259, 0.07651703, 0.1208948, 0.1652965, 0.2700418, 0.3747871", \
                        "0.01844502, 0.01964351, 0.02074356, 0.02199021, 0.02327588, 0.02597311, 0.03273652, 0.03991155, 0.05778895, 0.0765205, 0.1209805, 0.1653728, 0.270099, 0.3748443", \
                        "0.02440931, 0.02591501, 0.02734434, 0.02893998, 0.03045152, 0.0332755, 0.03918833, 0.04523389, 0.06095143, 0.07797005, 0.1210616, 0.1654249, 0.270194, 0.3749022", \
                        "0.02970514, 0.0314713, 0.03315302, 0.03501576, 0.0367791, 0.04006873, 0.04691644, 0.05294831, 0.06681834, 0.08229304, 0.122415, 0.1656984, 0.2702736, 0.3749773", \
                        "0.04042693, 0.04272502, 0.04489306, 0.04727722, 0.04954817, 0.05373407, 0.06241399, 0.06995059, 0.08508842, 0.09826017, 0.1326655, 0.1711582, 0.2708638, 0.3751932", \
                        "0.04988059, 0.05264302, 0.05522835, 0.05808723, 0.06077549, 0.06575092, 0.07598044, 0.08481241, 0.1024449, 0.1173865, 0.1485693, 0.1831815, 0.2757629, 0.3759352", \
                        "0.0689449, 0.07262392, 0.07603746, 0.07982797, 0.08335872, 0.0898826, 0.1031996, 0.1145627, 0.1370179, 0.1558441, 0.1927142, 0.2237487, 0.3021397, 0.3914668", \
                        "0.08574985, 0.09022223, 0.09437058, 0.09893704, 0.1032186, 0.1110941, 0.1270529, 0.1406011, 0.1672329, 0.1893768, 0.2323358, 0.2680482, 0.34098, 0.4209178", \
                        "0.1033989, 0.1086808, 0.1135949, 0.1189894, 0.1240232, 0.1332868, 0.1519703, 0.1678092, 0.1986575, 0.2242301, 0.2734548, 0.3142285, 0.3932934, 0.4652825", \
                        "0.1197806, 0.1257988, 0.1314059, 0.1375533, 0.1432761, 0.1538019, 0.1750061, 0.192898, 0.2276111, 0.2562784, 0.3114686, 0.3568401, 0.4438217, 0.5167304", \
                        "0.1498372, 0.1572292, 0.1640865, 0.1716041, 0.1785988, 0.1914262, 0.2171629, 0.2387824, 0.2805508, 0.314729, 0.3802353, 0.4335753, 0.5356714, 0.6202341" \
                    );
                }
                receiver_capacitance1_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.001920643, 0.001924373, 0.00192769, 0.001931139, 0.001939823, 0.00193917, 0.001947317, 0.001952475, 0.001959325, 0.001962929, 0.001967066, 0.001969006, 0.001971069, 0.001971983", \
                        "0.001949645, 0.001951002, 0.001952257, 0.001953627, 0.001954893, 0.001957154, 0.001961364, 0.001964441, 0.001969106, 0.001971857, 0.001975289, 0.001977004, 0.001984823, 0.001979773", \
                        "0.001975071, 0.001975058, 0.001971978, 0.001972323, 0.001972609, 0.001973061, 0.001973634, 0.001974239, 0.001977518, 0.001978024, 0.001980299, 0.001981591, 0.001983156, 0.00198392", \
                        "0.001984263, 0.00198427, 0.001984237, 0.001982229, 0.001982397, 0.001982662, 0.001983001, 0.001983112, 0.001983013, 0.001982575, 0.001983118, 0.001984071, 0.001985334, 0.001985996", \
                        "0.001989021, 0.001987088, 0.001987223, 0.00198736, 0.001987479, 0.001987663, 0.001987914, 0.001991225, 0.001987881, 0.001987556, 0.001986379, 0.00198591, 0.001986942, 0.001987517", \
                        "0.001995234, 0.001995419, 0.001993912, 0.001993985, 0.001994049, 0.001994153, 0.001994298, 0.001994353, 0.001994282, 0.001994067, 0.001993319, 0.001992439, 0.001990103, 0.001990419", \
                        "0.001999246, 0.001999234, 0.001999217, 0.00199919, 0.001998206, 0.00199827, 0.001998363, 0.001998398, 0.001998349, 0.001998192, 0.001997642, 0.002001309, 0.001995277, 0.001993467", \
                        "0.002005933, 0.002005912, 0.002005891, 0.002005864, 0.002005834, 0.002005072, 0.00200511, 0.002005121, 0.002005083, 0.002004988, 0.002004655, 0.002004249, 0.002003192, 0.002002104", \
                        "0.002011274, 0.00201158, 0.002011229, 0.002011203, 0.002011176, 0.00201047, 0.002010487, 0.002010488, 0.002010453, 0.002010382, 0.002010143, 0.002009851, 0.002009086, 0.002008285", \
                        "0.002016659, 0.002016638, 0.002016617, 0.002016593, 0.002016569, 0.002016522, 0.002015903, 0.002015902, 0.002015872, 0.002015817, 0.002015636, 0.002015416, 0.002014835, 0.002014224", \
                        "0.002021492, 0.002021474, 0.002021457, 0.002021437, 0.002021416, 0.002021377, 0.002020767, 0.002020768, 0.002020747, 0.002020705, 0.002020561, 0.002020385, 0.002019918, 0.002019418", \
                        "0.002029853, 0.002029844, 0.002029835, 0.002029824, 0.002029814, 0.002029791, 0.002029732, 0.002029209, 0.002029218, 0.0020292, 0.002029114, 0.002028997, 0.002028668, 0.002028311" \
                    );
                }
                receiver_capacitance1_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.002131786, 0.00213935, 0.00213437, 0.002137571, 0.002145925, 0.002144531, 0.002151069, 0.002155014, 0.002160087, 0.002162701, 0.002165672, 0.002167057, 0.002168526, 0.002169176", \
                        "0.00218296, 0.002187194, 0.002190842, 0.002194528, 0.002197668, 0.00220269, 0.002210291, 0.002211333, 0.002218837, 0.002222828, 0.002227466, 0.002229665, 0.002237931, 0.002233076", \
                        "0.002226051, 0.002228578, 0.002230927, 0.002233455, 0.002235748, 0.002239692, 0.002246494, 0.002250979, 0.002256836, 0.002259434, 0.002259977, 0.002262329, 0.002264903, 0.002266068", \
                        "0.002256898, 0.002257365, 0.00225796, 0.00225874, 0.00225956, 0.002261213, 0.002264716, 0.002267451, 0.002271596, 0.00227381, 0.002271082, 0.002272981, 0.002275124, 0.002276115", \
                        "0.002280384, 0.002279386, 0.002278663, 0.002278083, 0.00227773, 0.00227744, 0.002277815, 0.002278416, 0.002280597, 0.002281868, 0.002283096, 0.002278336, 0.002279907, 0.002280662", \
                        "0.002319068, 0.002315831, 0.002313222, 0.002310748, 0.002308657, 0.002305425, 0.002300645, 0.00229801, 0.002295173, 0.002294078, 0.002293011, 0.002292316, 0.002285802, 0.002285868", \
                        "0.002350966, 0.002346632, 0.002342787, 0.002338743, 0.002335229, 0.002329304, 0.002319753, 0.002313852, 0.002306438, 0.002303143, 0.002301073, 0.002298059, 0.002292056, 0.002289406", \
                        "0.002395254, 0.002390497, 0.00238622, 0.002381666, 0.002377537, 0.002370283, 0.002356919, 0.002347978, 0.002332445, 0.002323975, 0.002313755, 0.002307186, 0.002301201, 0.002297991", \
                        "0.002424063, 0.00241819, 0.002413028, 0.002407667, 0.002402934, 0.002394885, 0.00238061, 0.002370064, 0.002352765, 0.002341617, 0.002326854, 0.002319283, 0.00230903, 0.002304393", \
                        "0.00245298, 0.002445584, 0.002439117, 0.002432443, 0.0024266, 0.002417081, 0.002400133, 0.002388516, 0.002370082, 0.002357688, 0.00233979, 0.002329836, 0.002318131, 0.002310811", \
                        "0.002479595, 0.002470724, 0.00246298, 0.002455, 0.002448024, 0.002436373, 0.00241674, 0.002403406, 0.002383277, 0.002370246, 0.002350009, 0.002338329, 0.002324822, 0.002316403", \
                        "0.002528359, 0.002516984, 0.002506533, 0.002496136, 0.002487179, 0.002471915, 0.002446447, 0.002429314, 0.002404362, 0.002389339, 0.002367366, 0.002354038, 0.002335914, 0.002326262" \
                    );
                }
                receiver_capacitance2_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.002146185, 0.002147399, 0.002148145, 0.002148657, 0.00214905, 0.002149081, 0.00214876, 0.002148296, 0.002147465, 0.002146959, 0.002146335, 0.002146026, 0.00214569, 0.002145536", \
                        "0.002184497, 0.00218754, 0.002189817, 0.002191833, 0.002193345, 0.002195408, 0.002197771, 0.002198725, 0.002199428, 0.00219956, 0.00219952, 0.002199433, 0.00219942, 0.002199216", \
                        "0.002274284, 0.002273265, 0.002272438, 0.002271695, 0.002271092, 0.002270192, 0.002268913, 0.00226797, 0.002266684, 0.00226584, 0.002264709, 0.002264093, 0.002263365, 0.002263016", \
                        "0.002377629, 0.002365076, 0.002355431, 0.00234648, 0.00233953, 0.002329255, 0.002315086, 0.002307239, 0.002297742, 0.002292996, 0.002287452, 0.002284916, 0.002282166, 0.002280922", \
                        "0.002479051, 0.002453882, 0.002434556, 0.002416762, 0.002402744, 0.002382067, 0.002353567, 0.00233806, 0.002319119, 0.002309883, 0.002299602, 0.002294719, 0.002289715, 0.002287477", \
                        "0.002688932, 0.002647889, 0.002611681, 0.002575389, 0.002545478, 0.002500714, 0.002438586, 0.002404368, 0.002363427, 0.002343479, 0.002321588, 0.00231152, 0.002300704, 0.002296097", \
                        "0.002819712, 0.002790052, 0.002757808, 0.00271895, 0.002681413, 0.002617722, 0.002521827, 0.002468945, 0.00240572, 0.002374935, 0.00234121, 0.00232584, 0.00230963, 0.002302297", \
                        "0.002889666, 0.00288547, 0.002879393, 0.002869472, 0.002856402, 0.002821112, 0.002713635, 0.002618947, 0.002500963, 0.002445109, 0.002384107, 0.002356396, 0.002327354, 0.002314488", \
                        "0.002892047, 0.002891601, 0.002890832, 0.002889311, 0.002886879, 0.002878174, 0.002833156, 0.002759984, 0.002598539, 0.002514508, 0.002425998, 0.002385972, 0.002344089, 0.002325646", \
                        "0.002888727, 0.002888673, 0.002888589, 0.002888416, 0.002888104, 0.002886717, 0.002874927, 0.002844364, 0.002714445, 0.002598013, 0.002473967, 0.002419715, 0.002363081, 0.002338194", \
                        "0.002884963, 0.002884937, 0.002884909, 0.002884871, 0.002884815, 0.002884579, 0.002881773, 0.002871342, 0.002797422, 0.002686203, 0.002522438, 0.002453455, 0.002382079, 0.002350762", \
                        "0.002877841, 0.002877817, 0.002877794, 0.002877768, 0.002877744, 0.002877697, 0.002877488, 0.002876415, 0.002859764, 0.002807867, 0.002628315, 0.002522222, 0.002420543, 0.002376391" \
                    );
                }
                receiver_capacitance2_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.002099842, 0.002093219, 0.002088527, 0.002083229, 0.002079043, 0.002072206, 0.002062467, 0.002056876, 0.002050006, 0.002046595, 0.002042852, 0.00204115, 0.002039375, 0.0020386", \
                        "0.002186454, 0.002167597, 0.002152249, 0.002137332, 0.002124937, 0.002105424, 0.002075637, 0.002058354, 0.0020345, 0.002022022, 0.002007688, 0.002000955, 0.001993907, 0.001990554", \
                        "0.002509499, 0.002454478, 0.002400279, 0.002348129, 0.002310685, 0.002258949, 0.002184908, 0.002141361, 0.002084599, 0.00205429, 0.002019088, 0.002001663, 0.001982737, 0.001974207", \
                        "0.00259276, 0.002588445, 0.002581144, 0.002567295, 0.002546794, 0.002487407, 0.002332377, 0.00225331, 0.002161376, 0.002112674, 0.00205548, 0.002026765, 0.001995196, 0.001980848", \
                        "0.002579665, 0.002580118, 0.00258013, 0.002579422, 0.002577566, 0.002568245, 0.002499898, 0.00238771, 0.00223766, 0.00217257, 0.002094131, 0.002056159, 0.002012528, 0.00199254", \
                        "0.002548502, 0.002551557, 0.002553982, 0.002556263, 0.002558101, 0.002560834, 0.002562885, 0.002553328, 0.002445589, 0.002308401, 0.002184071, 0.002124294, 0.00205637, 0.00202394", \
                        "0.002519944, 0.002524163, 0.002527894, 0.002531803, 0.002535183, 0.002540839, 0.00254971, 0.00255442, 0.002541484, 0.002468009, 0.002266934, 0.002189875, 0.002100223, 0.002056603", \
                        "0.002479536, 0.00248423, 0.002488444, 0.002492925, 0.002496982, 0.002504093, 0.002517126, 0.002526535, 0.002540302, 0.002544893, 0.002482444, 0.002341086, 0.002194511, 0.002129895", \
                        "0.002452859, 0.002458687, 0.002463806, 0.002469117, 0.0024738, 0.002481751, 0.0024958, 0.002506123, 0.002522892, 0.002533413, 0.002537884, 0.002487392, 0.00227852, 0.002196117", \
                        "0.002425551, 0.002432914, 0.00243935, 0.002445987, 0.002451794, 0.002461513, 0.002478025, 0.002489482, 0.002507538, 0.002519545, 0.002535835, 0.00253419, 0.002402688, 0.002264879", \
                        "0.002400103, 0.002408949, 0.002416668, 0.00242462, 0.002431567, 0.002443163, 0.002462669, 0.002475878, 0.002495715, 0.00250845, 0.002527239, 0.002536411, 0.002489726, 0.002350753", \
                        "0.002353016, 0.002364695, 0.002374806, 0.002385184, 0.002394238, 0.002409346, 0.002434729, 0.002451778, 0.002476534, 0.002491358, 0.002512262, 0.002525022, 0.002534851, 0.002490854" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_12x14_nor2_1") {
                    values ( \
                        "0.05181652, 0.0589008, 0.06598097, 0.07432667, 0.08267072, 0.09934674, 0.1386457, 0.1779169, 0.2704942, 0.3630467, 0.5812969, 0.7995297, 1.314226, 1.828916", \
                        "0.05186535, 0.05894101, 0.06601548, 0.0743681, 0.08270992, 0.09938291, 0.1386804, 0.1779491, 0.2705246, 0.3630772, 0.5813278, 0.7995606, 1.314257, 1.828946", \
                        "0.05190857, 0.05898138, 0.06611306, 0.07443622, 0.08278831, 0.09944054, 0.1387584, 0.1780343, 0.2706058, 0.3631564, 0.5813975, 0.7996331, 1.314328, 1.829017", \
                        "0.05264123, 0.05945091, 0.06636292, 0.07465413, 0.08291378, 0.0995062, 0.1387625, 0.1780542, 0.2706565, 0.3632308, 0.5814815, 0.7997216, 1.314414, 1.829101", \
                        "0.05564404, 0.06220621, 0.06872606, 0.07647895, 0.08431315, 0.1002136, 0.1388613, 0.1779626, 0.2706426, 0.3632419, 0.5815492, 0.7998196, 1.314494, 1.829184", \
                        "0.06542645, 0.07118677, 0.07719074, 0.08423852, 0.0914863, 0.1063686, 0.1426106, 0.1799041, 0.2707145, 0.3632444, 0.5815778, 0.7998696, 1.314707, 1.829377", \
                        "0.07463225, 0.08102193, 0.08731659, 0.09466221, 0.1018141, 0.1154297, 0.1495934, 0.1853032, 0.2729776, 0.3634281, 0.5815956, 0.7998844, 1.314705, 1.829553", \
                        "0.09618738, 0.1029511, 0.1095602, 0.1172326, 0.1247366, 0.139511, 0.1730346, 0.2050751, 0.2861661, 0.3718297, 0.5825906, 0.7999067, 1.314753, 1.829604", \
                        "0.1169878, 0.1242579, 0.1313326, 0.1394144, 0.1472879, 0.162792, 0.1971921, 0.2303788, 0.3065356, 0.3873627, 0.5901594, 0.8017415, 1.314791, 1.829675", \
                        "0.1394133, 0.147336, 0.1549861, 0.1636893, 0.1721128, 0.1883445, 0.2245183, 0.2585684, 0.3357578, 0.4115494, 0.6051438, 0.810278, 1.314897, 1.829736", \
                        "0.1601794, 0.1687093, 0.1769557, 0.186276, 0.1953262, 0.2125734, 0.2507293, 0.2859964, 0.3648066, 0.4405256, 0.6253953, 0.8241423, 1.318287, 1.829762", \
                        "0.1971988, 0.2069229, 0.2163264, 0.2269301, 0.2372274, 0.2566769, 0.2988085, 0.3376191, 0.4208673, 0.4990362, 0.6767738, 0.8633499, 1.337214, 1.834776" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0; slowest at the reference point: cell_rise A=0 fall, cell_fall A=0 rise; largest receiver capacitance there: rise A=0, fall A=0 */
                cell_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.01532967, 0.01650355, 0.01765947, 0.0190064, 0.02032412, 0.0229723, 0.02914831, 0.0352755, 0.04965694, 0.06400147, 0.09778812, 0.131554, 0.2111701, 0.2907767", \
                        "0.02008512, 0.02127667, 0.02245153, 0.02382051, 0.02517511, 0.02785182, 0.03406802, 0.04017897, 0.05460526, 0.0689753, 0.1027892, 0.1365688, 0.2161966, 0.2958113", \
                        "0.02771197, 0.02963861, 0.03142766, 0.03339208, 0.03522838, 0.0385989, 0.04542033, 0.05158977, 0.06602656, 0.08038924, 0.1141338, 0.1479276, 0.2275769, 0.3071984", \
                        "0.03284097, 0.03540576, 0.03778814, 0.04040266, 0.04284432, 0.0473201, 0.05637062, 0.06406268, 0.0792498, 0.09360513, 0.1272021, 0.1610031, 0.2406529, 0.3202751", \
                        "0.03620522, 0.03930437, 0.04218162, 0.04534091, 0.04829239, 0.05369861, 0.06461351, 0.07384172, 0.09190563, 0.1069013, 0.1406378, 0.1741086, 0.2537404, 0.333354", \
                        "0.04054177, 0.04465157, 0.04847012, 0.05266743, 0.05658625, 0.06377201, 0.07826694, 0.09051648, 0.1143125, 0.1338977, 0.1713871, 0.2050124, 0.2844036, 0.3635549", \
                        "0.04221302, 0.04716683, 0.05176807, 0.05682358, 0.06155013, 0.07021402, 0.087705, 0.1024724, 0.1311124, 0.1546157, 0.199403, 0.2358675, 0.3146801, 0.3939397", \
                        "0.04077589, 0.04734853, 0.05344517, 0.06014872, 0.06641526, 0.07789765, 0.1010879, 0.1206728, 0.1586185, 0.1896819, 0.2485485, 0.2958443, 0.3862582, 0.4648293", \
                        "0.03514823, 0.04307026, 0.05042775, 0.05850928, 0.06606576, 0.07990854, 0.1078519, 0.1314649, 0.1771963, 0.2145948, 0.2853645, 0.3424445, 0.4494618, 0.5360767", \
                        "0.02559429, 0.03487591, 0.04349698, 0.05297376, 0.06182501, 0.07804064, 0.1107977, 0.1384618, 0.192053, 0.2358635, 0.3186559, 0.3852864, 0.5103928, 0.6104111", \
                        "0.01384775, 0.0243414, 0.03409077, 0.04480595, 0.05482011, 0.07316762, 0.1102266, 0.1415357, 0.2021655, 0.2517177, 0.3453239, 0.4205983, 0.5611255, 0.6741894", \
                        "-0.01395428, -0.001335438, 0.01038321, 0.02327042, 0.03532944, 0.05741997, 0.1020671, 0.139807, 0.2129121, 0.2726535, 0.3850316, 0.4756569, 0.6447919, 0.7802299" \
                    );
                }
                cell_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.05115517, 0.05679913, 0.06236341, 0.06884523, 0.07525906, 0.08793918, 0.1173705, 0.1464545, 0.2144911, 0.2822092, 0.4415154, 0.6006222, 0.9756629, 1.350604", \
                        "0.05429188, 0.05986544, 0.06539416, 0.07186385, 0.07829238, 0.09103889, 0.1207044, 0.1500168, 0.2184543, 0.2864289, 0.4460681, 0.6053455, 0.9805756, 1.355607", \
                        "0.06554357, 0.07094524, 0.07628334, 0.08262316, 0.0889339, 0.1015254, 0.1310255, 0.1603352, 0.2289847, 0.2972043, 0.4572769, 0.6168263, 0.9924042, 1.367607", \
                        "0.07999097, 0.08523556, 0.09051132, 0.09674209, 0.102972, 0.1154096, 0.1446726, 0.173829, 0.2423155, 0.3105074, 0.4707105, 0.6304279, 1.006271, 1.38163", \
                        "0.09419775, 0.100048, 0.1053425, 0.1114401, 0.1175819, 0.1298966, 0.158961, 0.188108, 0.2562804, 0.3243943, 0.4845317, 0.6442567, 1.020266, 1.395738", \
                        "0.1209602, 0.1283626, 0.1353552, 0.1431243, 0.1504348, 0.1640215, 0.1928631, 0.2216272, 0.2895178, 0.3573985, 0.5173117, 0.6769676, 1.052854, 1.428471", \
                        "0.1433357, 0.1521955, 0.1603928, 0.1695712, 0.1781998, 0.1941726, 0.2270836, 0.255935, 0.3234641, 0.391111, 0.5507143, 0.7102412, 1.086092, 1.461505", \
                        "0.1864335, 0.1978756, 0.2085731, 0.2203199, 0.231454, 0.2520483, 0.2942737, 0.3306243, 0.4029079, 0.4700601, 0.6289461, 0.788073, 1.163517, 1.538833", \
                        "0.223234, 0.2366675, 0.249277, 0.263113, 0.2763076, 0.3006764, 0.3506443, 0.3935992, 0.4785768, 0.5499116, 0.7080967, 0.8668, 1.241693, 1.616773", \
                        "0.2614782, 0.2767579, 0.2911352, 0.307128, 0.3220658, 0.3500741, 0.4077026, 0.4572562, 0.5551086, 0.6369509, 0.7999969, 0.958187, 1.332389, 1.70712", \
                        "0.2970011, 0.3138001, 0.3296482, 0.347313, 0.3640337, 0.394943, 0.4591413, 0.5144965, 0.6238641, 0.7151634, 0.8923277, 1.050072, 1.423556, 1.797885", \
                        "0.3631228, 0.3823658, 0.4005805, 0.4209535, 0.4402842, 0.476416, 0.5513242, 0.616514, 0.7458186, 0.853787, 1.062428, 1.234618, 1.606857, 1.980286" \
                    );
                }
                fall_transition ("del_12x14_nor2_1") {
                    values ( \
                        "0.009456066, 0.01089018, 0.01232446, 0.01401609, 0.01572048, 0.0191008, 0.0270727, 0.03505486, 0.05387475, 0.07269547, 0.11709, 0.1614852, 0.2661943, 0.3709034", \
                        "0.01028349, 0.01150615, 0.01277424, 0.01430789, 0.01588213, 0.01910988, 0.02707932, 0.03509377, 0.05389986, 0.07272771, 0.117118, 0.1615111, 0.2662157, 0.3709265", \
                        "0.01613778, 0.01740173, 0.01860002, 0.01993833, 0.0211668, 0.02353732, 0.02981531, 0.03668476, 0.05418177, 0.07274614, 0.1172034, 0.1615854, 0.2662686, 0.3709853", \
                        "0.0220027, 0.02357496, 0.0250601, 0.02670871, 0.02826581, 0.03118333, 0.03726097, 0.04285474, 0.05795658, 0.07462414, 0.1173614, 0.1616881, 0.2663526, 0.3710621", \
                        "0.0272769, 0.02912742, 0.03085666, 0.03276897, 0.0345804, 0.03794112, 0.04493333, 0.05105988, 0.06439289, 0.07938129, 0.1189396, 0.161858, 0.2664662, 0.3711551", \
                        "0.03804293, 0.04044471, 0.04266622, 0.04512934, 0.04743325, 0.05168181, 0.06042588, 0.06802454, 0.08329129, 0.09630899, 0.1298742, 0.1679523, 0.2667671, 0.371356", \
                        "0.04757664, 0.05045379, 0.05312315, 0.0560508, 0.05878883, 0.06381179, 0.07409241, 0.08295361, 0.1006139, 0.115607, 0.1464033, 0.1803716, 0.2723358, 0.3722766", \
                        "0.06696261, 0.07075844, 0.07427472, 0.07812948, 0.08172211, 0.08829222, 0.1015927, 0.1129547, 0.1353292, 0.1540935, 0.1909672, 0.2221131, 0.2989309, 0.3879889", \
                        "0.08424704, 0.08882046, 0.09305255, 0.09767668, 0.1019846, 0.1098635, 0.1257819, 0.1392742, 0.1657109, 0.1877486, 0.230587, 0.2663328, 0.3389259, 0.4179443", \
                        "0.1026133, 0.107974, 0.1129178, 0.1183157, 0.1233599, 0.1325748, 0.1510957, 0.1667973, 0.197381, 0.2227184, 0.2717723, 0.3124771, 0.3915501, 0.4627932", \
                        "0.1198522, 0.1259196, 0.1315105, 0.1376214, 0.1433083, 0.1537069, 0.1746012, 0.1922545, 0.2266291, 0.25503, 0.3097021, 0.3547544, 0.4424709, 0.5150718", \
                        "0.1519982, 0.1593009, 0.1660394, 0.1734227, 0.1802611, 0.1927901, 0.2179055, 0.2390727, 0.2801077, 0.3139254, 0.3788807, 0.4319415, 0.5339497, 0.6183489" \
                    );
                }
                receiver_capacitance1_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.001846032, 0.001852424, 0.001858088, 0.001863962, 0.001874645, 0.001877591, 0.001891363, 0.001900061, 0.001911581, 0.001917627, 0.001924555, 0.001927796, 0.001931239, 0.001932763", \
                        "0.001896253, 0.00189884, 0.001901207, 0.001903762, 0.001906096, 0.001910215, 0.001917733, 0.001923135, 0.001931216, 0.001935931, 0.001941772, 0.001944675, 0.00195376, 0.001949338", \
                        "0.001941473, 0.001941973, 0.001939448, 0.001940284, 0.001941, 0.001942244, 0.001944267, 0.00194595, 0.001951018, 0.001952744, 0.001956693, 0.001958909, 0.001961566, 0.001962855", \
                        "0.001957162, 0.001957581, 0.001957963, 0.001958352, 0.001958723, 0.001959349, 0.001960412, 0.001961081, 0.001961987, 0.001962219, 0.001963854, 0.001965485, 0.00196762, 0.00196873", \
                        "0.00196699, 0.001967175, 0.001967347, 0.001967542, 0.001967724, 0.001968048, 0.001968627, 0.001972209, 0.001969445, 0.001969556, 0.001969018, 0.001969004, 0.001970724, 0.001971676", \
                        "0.001979488, 0.001978198, 0.001978148, 0.001978106, 0.001978077, 0.001978043, 0.001978019, 0.001978017, 0.001977966, 0.001977834, 0.001977301, 0.001976567, 0.001974385, 0.001974963", \
                        "0.001984864, 0.001985414, 0.001983549, 0.001983402, 0.001983277, 0.001983073, 0.001982745, 0.00198253, 0.001982187, 0.001981918, 0.001981304, 0.001984947, 0.001978983, 0.001977111", \
                        "0.001991124, 0.001990806, 0.001990514, 0.001989547, 0.001989339, 0.001988955, 0.001988296, 0.001987837, 0.001987114, 0.001986633, 0.001985842, 0.001985223, 0.001983938, 0.001982694", \
                        "0.001994588, 0.001994255, 0.001993949, 0.001993021, 0.00199276, 0.001992302, 0.001991462, 0.00199084, 0.001989784, 0.001989136, 0.001988182, 0.001987528, 0.001986345, 0.001985322", \
                        "0.00199705, 0.001996721, 0.001996417, 0.001996085, 0.001995229, 0.001994755, 0.001993851, 0.001993155, 0.001991987, 0.001991194, 0.00198999, 0.001989207, 0.001988028, 0.001987119", \
                        "0.001998675, 0.00199839, 0.00199807, 0.001997749, 0.001997882, 0.00199642, 0.001995506, 0.001994786, 0.001993548, 0.001992687, 0.001991364, 0.001990525, 0.001989222, 0.001988325", \
                        "0.002000708, 0.002000429, 0.002000166, 0.001999905, 0.0019996, 0.001999095, 0.001997686, 0.001996969, 0.001995688, 0.001994764, 0.001993302, 0.001992352, 0.001990944, 0.001990024" \
                    );
                }
                receiver_capacitance1_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.001914502, 0.001940786, 0.001962309, 0.001983066, 0.002002255, 0.002023165, 0.00206055, 0.002082054, 0.002108125, 0.002120732, 0.00213429, 0.002140319, 0.002146509, 0.002149181", \
                        "0.001989092, 0.002009267, 0.002026643, 0.002044124, 0.002058939, 0.002082457, 0.002117979, 0.002135329, 0.002163846, 0.002178304, 0.002194348, 0.00220164, 0.002215069, 0.002212514", \
                        "0.002102229, 0.002110086, 0.002117652, 0.002126043, 0.002133795, 0.002147348, 0.002170774, 0.00218612, 0.002206346, 0.002216998, 0.002227427, 0.002234528, 0.002242117, 0.002245486", \
                        "0.002186208, 0.002186189, 0.00218699, 0.002188602, 0.002190645, 0.002195292, 0.002206079, 0.002214852, 0.002228387, 0.002235989, 0.002240231, 0.002246213, 0.002252832, 0.002255844", \
                        "0.002243514, 0.002239174, 0.002236114, 0.002233685, 0.002232179, 0.002230956, 0.002232475, 0.002235465, 0.002243096, 0.00224811, 0.002254309, 0.002252745, 0.002258213, 0.00226078", \
                        "0.002324339, 0.002316009, 0.002309034, 0.00230225, 0.002296612, 0.002288067, 0.002276549, 0.002271278, 0.002267509, 0.002267221, 0.002268379, 0.002269454, 0.002270334, 0.002266971", \
                        "0.00237266, 0.002363212, 0.002354718, 0.002346569, 0.002340153, 0.002328225, 0.002310348, 0.002299664, 0.002287472, 0.002282626, 0.002278818, 0.002277818, 0.002273248, 0.002271505", \
                        "0.002443438, 0.002428477, 0.002416636, 0.00240543, 0.002396316, 0.002382194, 0.002360094, 0.002345369, 0.002323902, 0.002312038, 0.00229875, 0.00229144, 0.002287532, 0.002282053", \
                        "0.002499509, 0.002479275, 0.002463263, 0.002448162, 0.002435982, 0.002417439, 0.002390121, 0.002373372, 0.00234919, 0.002334322, 0.002315235, 0.002305888, 0.002294381, 0.00228955", \
                        "0.002555879, 0.00253052, 0.002510298, 0.00249113, 0.002475619, 0.002451988, 0.002417542, 0.002397215, 0.002369866, 0.002353571, 0.002330979, 0.002318708, 0.002304809, 0.002296802", \
                        "0.002605917, 0.002576424, 0.002552684, 0.002530017, 0.00251157, 0.002483316, 0.002441965, 0.002417705, 0.002386129, 0.002368398, 0.002343955, 0.002329822, 0.002311675, 0.00230325", \
                        "0.002691255, 0.002656015, 0.002627041, 0.002598914, 0.002575716, 0.002539697, 0.002486098, 0.002454358, 0.002413491, 0.002391709, 0.002363409, 0.002347328, 0.002325894, 0.002314672" \
                    );
                }
                receiver_capacitance2_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.001889147, 0.001891002, 0.001892345, 0.001893488, 0.001894451, 0.001895368, 0.001896478, 0.001896902, 0.001897248, 0.001897367, 0.001897477, 0.001897523, 0.001897566, 0.001897584", \
                        "0.001914381, 0.001910362, 0.001907212, 0.001904251, 0.001901859, 0.001898193, 0.001892744, 0.001889478, 0.001885239, 0.00188303, 0.001880502, 0.001879318, 0.001878218, 0.001877502", \
                        "0.002007114, 0.001987102, 0.001972448, 0.001958179, 0.001946962, 0.001930382, 0.00190753, 0.001894776, 0.001879133, 0.001871301, 0.001862556, 0.001858505, 0.001854213, 0.001852315", \
                        "0.002138374, 0.002099944, 0.002070258, 0.00204291, 0.002021312, 0.001989425, 0.001945374, 0.0019212, 0.001892231, 0.001878261, 0.001862503, 0.001855185, 0.001847459, 0.001844042", \
                        "0.00227505, 0.002217797, 0.002174128, 0.002133953, 0.002102255, 0.002055373, 0.00199047, 0.001953906, 0.001911944, 0.001891157, 0.001868685, 0.001858326, 0.001847173, 0.001842249", \
                        "0.002645235, 0.002546688, 0.002455086, 0.002365745, 0.00230042, 0.002214582, 0.002101683, 0.0020398, 0.00196556, 0.001929358, 0.0018898, 0.001871986, 0.001853767, 0.001845376", \
                        "0.002857958, 0.002801942, 0.002735001, 0.002648925, 0.002561059, 0.002405846, 0.002216827, 0.002127921, 0.002022579, 0.001971183, 0.001914853, 0.001889344, 0.001862947, 0.001851698", \
                        "0.002968497, 0.002962127, 0.002951531, 0.002932095, 0.002904809, 0.002826609, 0.002571027, 0.002355327, 0.002156908, 0.002070529, 0.001976151, 0.001933204, 0.001888375, 0.001868885", \
                        "0.002980698, 0.002980405, 0.002979479, 0.00297697, 0.002972346, 0.002953615, 0.002843063, 0.002659508, 0.002302734, 0.002171325, 0.002038588, 0.001978487, 0.001915549, 0.001888008", \
                        "0.002984823, 0.00298505, 0.002985209, 0.002985239, 0.002984926, 0.002982442, 0.002953322, 0.002871099, 0.002537505, 0.002297323, 0.002110726, 0.002030956, 0.001947422, 0.001910729", \
                        "0.002987006, 0.002987253, 0.00298748, 0.002987716, 0.002987901, 0.002987919, 0.002981799, 0.002952806, 0.002746373, 0.002469117, 0.002183697, 0.002083345, 0.001979415, 0.001933711", \
                        "0.002989351, 0.002989579, 0.002989795, 0.002990033, 0.002990257, 0.002990662, 0.002991143, 0.002988917, 0.002937725, 0.002784209, 0.002353715, 0.002189399, 0.002043345, 0.001979776" \
                    );
                }
                receiver_capacitance2_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.002264889, 0.002234885, 0.002211077, 0.00218861, 0.002171051, 0.002144422, 0.002108203, 0.002087929, 0.00206389, 0.00205249, 0.00204041, 0.002035102, 0.002029698, 0.002027381", \
                        "0.002489829, 0.002428732, 0.00238029, 0.002334678, 0.002298062, 0.00224299, 0.002165137, 0.002121918, 0.002068396, 0.002042191, 0.00201364, 0.0020008, 0.001987668, 0.001981761", \
                        "0.002849593, 0.002806732, 0.002750876, 0.002675349, 0.002600059, 0.002483656, 0.002333644, 0.002248987, 0.002145103, 0.002093205, 0.002035463, 0.002008603, 0.001980479, 0.001968157", \
                        "0.00280439, 0.002803445, 0.002800315, 0.00279282, 0.002779814, 0.002733418, 0.002549347, 0.002404504, 0.002247674, 0.002169296, 0.002082088, 0.002040576, 0.001996734, 0.001977399", \
                        "0.002750255, 0.002754515, 0.002757453, 0.002759563, 0.002760302, 0.002756769, 0.002704107, 0.002584931, 0.002351101, 0.002247421, 0.00213059, 0.002076603, 0.002017691, 0.001991563", \
                        "0.002672261, 0.002680547, 0.002687481, 0.002694216, 0.002699809, 0.002708257, 0.002718637, 0.002715314, 0.00261143, 0.00243704, 0.002245173, 0.002160306, 0.002068754, 0.0020285", \
                        "0.002625173, 0.002634929, 0.002643045, 0.002651156, 0.002658086, 0.0026694, 0.002687128, 0.002697346, 0.002692664, 0.002619064, 0.002359468, 0.002243818, 0.002121875, 0.002066645", \
                        "0.00255563, 0.002570563, 0.002582378, 0.002593557, 0.002602644, 0.002616717, 0.002638716, 0.002653355, 0.00267453, 0.002683437, 0.002620325, 0.002450288, 0.002239543, 0.002153421", \
                        "0.002500111, 0.002520321, 0.002536312, 0.002551388, 0.002563546, 0.002582049, 0.002609283, 0.00262596, 0.002649996, 0.002664674, 0.002674327, 0.002620251, 0.002358282, 0.002238046", \
                        "0.002444076, 0.002469414, 0.002489617, 0.002508764, 0.002524256, 0.002547852, 0.002582226, 0.002602489, 0.002629714, 0.002645904, 0.002667643, 0.002668302, 0.002516476, 0.002335131", \
                        "0.002394244, 0.002423719, 0.002447442, 0.00247009, 0.002488519, 0.002516741, 0.002558026, 0.00258223, 0.002613696, 0.002631333, 0.00265555, 0.002667794, 0.002616603, 0.002448861", \
                        "0.002309167, 0.002344391, 0.00237335, 0.002401462, 0.002424645, 0.002460635, 0.002514178, 0.002545871, 0.002586642, 0.002608345, 0.002635907, 0.0026518, 0.002665163, 0.002615247" \
                    );
                }
                related_pin : "B";
                rise_transition ("del_12x14_nor2_1") {
                    values ( \
                        "0.0517763, 0.0588755, 0.06596482, 0.07431709, 0.08266413, 0.099345, 0.1386446, 0.1779167, 0.2704941, 0.3630467, 0.581297, 0.7995297, 1.314226, 1.828916", \
                        "0.0517717, 0.05888621, 0.06598602, 0.07434679, 0.08269431, 0.09937915, 0.13868, 0.1779475, 0.2705263, 0.3630781, 0.5813274, 0.7995602, 1.314257, 1.828946", \
                        "0.05141752, 0.05865035, 0.06588003, 0.07430296, 0.08270184, 0.099406, 0.1387602, 0.1780406, 0.2706097, 0.3631576, 0.5814002, 0.7996315, 1.314327, 1.829016", \
                        "0.05488124, 0.0611056, 0.06747306, 0.07517209, 0.08304913, 0.09920116, 0.1387458, 0.1780493, 0.2706358, 0.3632326, 0.5814834, 0.7997237, 1.314414, 1.8291", \
                        "0.06077515, 0.06628192, 0.07201749, 0.07909069, 0.08634347, 0.101383, 0.1387885, 0.1779141, 0.2706602, 0.3632425, 0.5815466, 0.7998073, 1.314496, 1.829187", \
                        "0.07648654, 0.08275541, 0.08751106, 0.09334558, 0.09944678, 0.112367, 0.1454999, 0.1810594, 0.2706155, 0.3632671, 0.5815735, 0.7998661, 1.314691, 1.829388", \
                        "0.08838002, 0.09528758, 0.1019734, 0.1092818, 0.1163035, 0.1278283, 0.1574964, 0.190055, 0.2738126, 0.3633611, 0.5816018, 0.7998927, 1.314736, 1.829549", \
                        "0.1132772, 0.1216799, 0.1295081, 0.1382917, 0.1465351, 0.1618568, 0.1943287, 0.2221986, 0.2950469, 0.3756138, 0.5822725, 0.799909, 1.314752, 1.829602", \
                        "0.1345797, 0.1443913, 0.1535321, 0.163678, 0.1731834, 0.1907466, 0.2272162, 0.2594978, 0.327066, 0.4002192, 0.5927371, 0.8012373, 1.314844, 1.82966", \
                        "0.1558564, 0.1671656, 0.1776988, 0.1893456, 0.2003928, 0.2205188, 0.2616569, 0.2974608, 0.3703342, 0.4374, 0.6159132, 0.8129821, 1.314846, 1.829712", \
                        "0.1747919, 0.1874037, 0.1991885, 0.2122375, 0.2244419, 0.2471447, 0.2928407, 0.3323724, 0.4116747, 0.4800027, 0.6469817, 0.8337858, 1.317335, 1.829782", \
                        "0.2083955, 0.2230643, 0.2369457, 0.2523097, 0.2667412, 0.2934603, 0.3481263, 0.3944566, 0.4861852, 0.5638954, 0.7241459, 0.8937558, 1.343571, 1.833499" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
