/* elt_ebufn_magic_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_ebufn_magic_tt") {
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
    lu_table_template ("del_9x13_ebufn_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5");
        index_2 ("0.0027599, 0.003087435, 0.00341497, 0.00417163, 0.00492829, 0.006676275, 0.00842426, 0.01246238, 0.0165005, 0.0258291, 0.0351577, 0.05670815, 0.0782586");
    }
    cell ("elt_ebufn") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (0 and 9 of 504), 9 x 13 (0 and 0 of 1344) */
        area : 10.0096;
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise TE_B=1, fall TE_B=1 (Z free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, -0.000% fall */
            capacitance : 0.003042863;
            fall_capacitance : 0.003042863;
            rise_capacitance : 0.003042748;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=1, fall A=0 (Z held at 1 by a DC source; largest of 2, spread 0.48% rise, 0.00% fall); creep to 50 ns +0.000% rise, -0.000% fall */
            capacitance : 0.004046036;
            fall_capacitance : 0.004045986;
            rise_capacitance : 0.004046036;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=0 TE_B=1, fall A=0 TE_B=1 (Z driven with the driver off; largest of 2, spread 44.70% rise, 50.93% fall); creep to 50 ns +2.736% rise, +0.002% fall */
            capacitance : 0.003999609;
            fall_capacitance : 0.003999609;
            rise_capacitance : 0.003671881;
            direction : "output";
            function : "(A)";
            max_capacitance : 0.0782586;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "(TE_B)";
            /* three_state_disable arcs left out: the twin sky130_fd_sc_hd__ebufn_1's disable tables against the kit's, median error over the larger of the kit's magnitude and 20 ps: cell_fall (1 to Z) median error 26.6% (FAIL, bound 25%), cell_rise (0 to Z) median error 33.4% (FAIL, bound 25%) */
            timing () {
                /* side states TE_B=0; slowest at the reference point: cell_rise TE_B=0 rise, cell_fall TE_B=0 fall; largest receiver capacitance there: rise TE_B=0, fall TE_B=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08755439, 0.08883199, 0.09005658, 0.09272471, 0.09521439, 0.1004875, 0.1053097, 0.1154524, 0.1248028, 0.1449982, 0.1643275, 0.2079966, 0.2513332", \
                        "0.09146564, 0.0927305, 0.09394491, 0.09659109, 0.09906075, 0.1042958, 0.1090995, 0.1192346, 0.1285828, 0.1487764, 0.1681051, 0.2117736, 0.2551091", \
                        "0.09762774, 0.09888857, 0.1000988, 0.102738, 0.1052036, 0.1104723, 0.1152734, 0.1253814, 0.1347065, 0.1548239, 0.1741534, 0.2178201, 0.2611548", \
                        "0.1042593, 0.105518, 0.1067261, 0.1093621, 0.1118258, 0.1170517, 0.1218924, 0.1319993, 0.1413242, 0.1614714, 0.1807005, 0.2243674, 0.2677003", \
                        "0.1363334, 0.1375915, 0.1387994, 0.1414388, 0.1439057, 0.1491858, 0.1539972, 0.1641258, 0.1734642, 0.193631, 0.2129287, 0.2565245, 0.2996825", \
                        "0.203627, 0.2050541, 0.2064167, 0.209368, 0.2120982, 0.2178102, 0.2229615, 0.2336281, 0.2434177, 0.2639149, 0.2833066, 0.3269034, 0.3701105", \
                        "0.3165271, 0.3183529, 0.320097, 0.3238595, 0.3273158, 0.3344325, 0.3406828, 0.3532174, 0.3640613, 0.386207, 0.4064944, 0.4509604, 0.4944984", \
                        "0.4203253, 0.4224489, 0.4244743, 0.4288503, 0.4328714, 0.4411562, 0.4484111, 0.4626933, 0.47496, 0.4989055, 0.5201056, 0.5653642, 0.6089832", \
                        "0.512902, 0.5152356, 0.5174641, 0.5222763, 0.5267048, 0.5358327, 0.5438303, 0.559547, 0.57282, 0.5986635, 0.6208251, 0.6670166, 0.7108629" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09684996, 0.1025559, 0.1081816, 0.1209297, 0.1334067, 0.1615412, 0.189081, 0.2516019, 0.3134274, 0.4553233, 0.5967555, 0.9229953, 1.24903", \
                        "0.09878769, 0.1044407, 0.1100568, 0.1228363, 0.1354102, 0.1638445, 0.1917003, 0.2548128, 0.3170318, 0.4594395, 0.6011302, 0.9276359, 1.253781", \
                        "0.1008884, 0.1065119, 0.1120799, 0.1248412, 0.1374181, 0.1659275, 0.1939174, 0.2573763, 0.3198902, 0.4627347, 0.6046747, 0.9314653, 1.257738", \
                        "0.102609, 0.1081887, 0.113729, 0.1263964, 0.1389244, 0.1674087, 0.1953773, 0.2590274, 0.3217451, 0.4649377, 0.6070865, 0.9341348, 1.26053", \
                        "0.1076629, 0.113107, 0.1185257, 0.1309687, 0.1433191, 0.1715609, 0.1996219, 0.2631486, 0.3261158, 0.4698337, 0.6122646, 0.9400905, 1.266911", \
                        "0.1099364, 0.115265, 0.1205763, 0.1327973, 0.1449573, 0.1728631, 0.2005641, 0.2639942, 0.326877, 0.4708336, 0.6138256, 0.941926, 1.268925", \
                        "0.09769808, 0.1028799, 0.1080544, 0.119986, 0.13189, 0.1592975, 0.186606, 0.249408, 0.3119341, 0.455725, 0.5987805, 0.9275967, 1.254836", \
                        "0.07062817, 0.07571282, 0.08079651, 0.09254173, 0.1042806, 0.1313798, 0.1584327, 0.2207955, 0.2829925, 0.4261828, 0.5691037, 0.8979578, 1.225479", \
                        "0.03654501, 0.0415691, 0.04658968, 0.05819839, 0.06981995, 0.09669178, 0.12358, 0.1856422, 0.2476102, 0.3904587, 0.5330021, 0.8616703, 1.189529" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.02164347, 0.02255925, 0.02346414, 0.02552864, 0.02755408, 0.03213786, 0.03663292, 0.04681242, 0.05689083, 0.08027524, 0.1040083, 0.1599283, 0.2166719", \
                        "0.021663, 0.02257892, 0.02348311, 0.02555816, 0.027598, 0.03220321, 0.03670344, 0.04687091, 0.05694916, 0.08032292, 0.1040546, 0.1599661, 0.2167042", \
                        "0.02166814, 0.0225896, 0.02349898, 0.02556221, 0.02758944, 0.03217008, 0.03666614, 0.04686109, 0.05693889, 0.08040446, 0.104109, 0.1600119, 0.216745", \
                        "0.0216873, 0.02260509, 0.02351247, 0.0255772, 0.02762062, 0.03222239, 0.03667123, 0.04686403, 0.05695755, 0.08036136, 0.1041801, 0.1600686, 0.2167911", \
                        "0.02182964, 0.02274312, 0.02364936, 0.02570272, 0.02773497, 0.03227168, 0.03674706, 0.04690865, 0.05698963, 0.08038893, 0.1041413, 0.1601145, 0.2170327", \
                        "0.02657034, 0.02740935, 0.02824602, 0.03012076, 0.03198252, 0.03621696, 0.04043302, 0.05003452, 0.05955428, 0.08213442, 0.1053136, 0.1605865, 0.217102", \
                        "0.03736651, 0.03829729, 0.0391935, 0.04117739, 0.04306765, 0.04718525, 0.05113367, 0.05990755, 0.0687634, 0.0898642, 0.1118926, 0.1652896, 0.220569", \
                        "0.04620922, 0.0472463, 0.0482533, 0.05044457, 0.05251971, 0.05696655, 0.06107746, 0.06990432, 0.07827679, 0.09809971, 0.118775, 0.1698601, 0.2238079", \
                        "0.05298931, 0.05410472, 0.05518342, 0.05755739, 0.05979186, 0.06452211, 0.06887646, 0.07803414, 0.08650776, 0.1056061, 0.1254185, 0.1745237, 0.2270752" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002588574, 0.002588763, 0.002588945, 0.002589263, 0.002589553, 0.002590039, 0.002590371, 0.002590839, 0.002591107, 0.002591433, 0.002591596, 0.002591777, 0.002591861", \
                        "0.002665397, 0.002664987, 0.002664563, 0.002663567, 0.002662541, 0.00265997, 0.002659218, 0.00265937, 0.002659461, 0.002659576, 0.002659635, 0.002659702, 0.002659734", \
                        "0.002694732, 0.00269447, 0.002694208, 0.002693587, 0.002694729, 0.002694212, 0.002693669, 0.002692383, 0.002691065, 0.002686082, 0.002686114, 0.00268615, 0.002686168", \
                        "0.002709054, 0.00270886, 0.002708664, 0.002708221, 0.00270777, 0.002706741, 0.002708268, 0.002707339, 0.002706387, 0.002705545, 0.002699179, 0.002699203, 0.002699214", \
                        "0.002732934, 0.002732845, 0.002732755, 0.002732553, 0.00273235, 0.002732732, 0.002732552, 0.002732135, 0.002731717, 0.002730741, 0.002729735, 0.002727347, 0.002721111", \
                        "0.002745838, 0.002745798, 0.002745758, 0.002745669, 0.002745579, 0.002745378, 0.002745773, 0.002744705, 0.002745406, 0.002744874, 0.002744443, 0.00274341, 0.002742343", \
                        "0.002752661, 0.002752643, 0.002752626, 0.002752588, 0.002752622, 0.002752462, 0.002752375, 0.002752497, 0.002752421, 0.002752246, 0.002752062, 0.002751617, 0.00275117", \
                        "0.002755558, 0.002755545, 0.002755532, 0.002755508, 0.002755484, 0.002755433, 0.002755381, 0.002755264, 0.002755408, 0.002755306, 0.0027552, 0.002754941, 0.002754668", \
                        "0.00275694, 0.002756929, 0.002756918, 0.0027569, 0.002756883, 0.002756848, 0.002756812, 0.002756731, 0.002756651, 0.002756764, 0.002756692, 0.002756512, 0.00275632" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002173558, 0.002173794, 0.002174026, 0.002174544, 0.00217503, 0.002176017, 0.002176831, 0.002178222, 0.002179165, 0.002180443, 0.00218115, 0.002181986, 0.002182397", \
                        "0.002230854, 0.002230301, 0.002230201, 0.002234723, 0.002229888, 0.002229724, 0.002229679, 0.002229769, 0.002229942, 0.002230336, 0.002230637, 0.002231076, 0.002231318", \
                        "0.002280554, 0.002279754, 0.002279024, 0.002277358, 0.002275844, 0.002275334, 0.002274979, 0.00227448, 0.002274226, 0.002274003, 0.002273957, 0.002273994, 0.002274055", \
                        "0.002319335, 0.002318697, 0.002321821, 0.002316728, 0.002315363, 0.002312795, 0.002311966, 0.002311267, 0.002310828, 0.002310293, 0.002310045, 0.002309824, 0.002309753", \
                        "0.002439088, 0.002437523, 0.002437195, 0.002436631, 0.002436093, 0.002434771, 0.002436212, 0.002430861, 0.002430454, 0.00242725, 0.002427293, 0.002426705, 0.002426404", \
                        "0.002587807, 0.00258764, 0.002587466, 0.002587076, 0.002586705, 0.002585874, 0.002584995, 0.002583594, 0.002582973, 0.002581478, 0.002579803, 0.002581449, 0.002580715", \
                        "0.002828359, 0.002828243, 0.002828129, 0.002827868, 0.002827618, 0.002827053, 0.002826526, 0.002825379, 0.002824341, 0.002823045, 0.002822172, 0.002820629, 0.002819001", \
                        "0.003037839, 0.003038084, 0.003038316, 0.003038769, 0.003038993, 0.003039206, 0.003039187, 0.00303876, 0.003038064, 0.003035993, 0.003035415, 0.003033628, 0.003031974", \
                        "0.003201746, 0.003203991, 0.003206067, 0.003209481, 0.003212156, 0.003216198, 0.00321858, 0.00322084, 0.003221227, 0.003217955, 0.003214174, 0.003212094, 0.003210758" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002334674, 0.002334753, 0.002334817, 0.00233499, 0.002335102, 0.002335311, 0.002335461, 0.002335695, 0.002335874, 0.002336104, 0.002336224, 0.002336361, 0.002336426", \
                        "0.002360476, 0.002360418, 0.002360391, 0.002360402, 0.002360502, 0.002361175, 0.002361011, 0.002360776, 0.002360662, 0.002360552, 0.002360508, 0.002360467, 0.002360451", \
                        "0.002412524, 0.00241207, 0.002411725, 0.002411071, 0.002410623, 0.002409213, 0.002408691, 0.002408166, 0.00240805, 0.002409007, 0.002408717, 0.002408406, 0.002408265", \
                        "0.002469643, 0.00246897, 0.00246838, 0.00246726, 0.002466407, 0.002465064, 0.002463545, 0.002462312, 0.002461738, 0.002461407, 0.002462408, 0.002461844, 0.002461583", \
                        "0.002712577, 0.002712025, 0.002711491, 0.002710349, 0.002709342, 0.0027073, 0.002705864, 0.002703704, 0.002702429, 0.00270082, 0.002700086, 0.002699587, 0.002700671", \
                        "0.00302913, 0.003028978, 0.003029611, 0.003034378, 0.003043633, 0.003074694, 0.003098713, 0.003123153, 0.003136906, 0.003153673, 0.003162186, 0.003171469, 0.003175559", \
                        "0.003321411, 0.003321395, 0.003321379, 0.003321335, 0.003321282, 0.003321117, 0.003320874, 0.003319823, 0.00331783, 0.003307537, 0.003292494, 0.003283486, 0.003304112", \
                        "0.003324624, 0.003324628, 0.003324632, 0.003324639, 0.003324646, 0.00332466, 0.003324674, 0.003324705, 0.003324667, 0.003324668, 0.003324537, 0.003321927, 0.003314701", \
                        "0.003324782, 0.003324785, 0.003324788, 0.003324793, 0.003324798, 0.003324809, 0.003324819, 0.003324841, 0.003324862, 0.003324834, 0.003324853, 0.003324849, 0.003324373" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002930515, 0.002929039, 0.00292766, 0.002924817, 0.002922375, 0.002917908, 0.002914587, 0.002909421, 0.002906243, 0.002902215, 0.002900126, 0.002897781, 0.002896678", \
                        "0.00348526, 0.003483989, 0.003482488, 0.003479874, 0.003477045, 0.003472785, 0.003469788, 0.003465389, 0.003462768, 0.003459515, 0.003457933, 0.00345595, 0.003454922", \
                        "0.003753785, 0.003754096, 0.003754368, 0.003754834, 0.003754612, 0.003755925, 0.003756743, 0.003757806, 0.00375833, 0.003758822, 0.003758975, 0.003759036, 0.003759022", \
                        "0.00373611, 0.003736555, 0.003736963, 0.003737537, 0.003738006, 0.003739253, 0.00373913, 0.003740525, 0.003741341, 0.003742315, 0.003742774, 0.003743221, 0.003743394", \
                        "0.003631826, 0.003632375, 0.003632779, 0.003633359, 0.00363375, 0.003634339, 0.003636285, 0.003636846, 0.003636795, 0.00363721, 0.003635954, 0.003636823, 0.003637295", \
                        "0.0034917, 0.003491401, 0.003491109, 0.003490486, 0.003490069, 0.003490424, 0.003491738, 0.003492671, 0.003493149, 0.003494004, 0.003494764, 0.003496062, 0.003489239", \
                        "0.003255162, 0.003255236, 0.003255307, 0.00325546, 0.003255584, 0.003255806, 0.003255892, 0.003255774, 0.00325574, 0.003256931, 0.00325757, 0.003258272, 0.003258961", \
                        "0.003046438, 0.003046166, 0.003045905, 0.00304539, 0.00304511, 0.003044742, 0.003044612, 0.003044618, 0.003044802, 0.003045509, 0.003045664, 0.003047226, 0.00304834", \
                        "0.002882883, 0.002880619, 0.002878665, 0.002875064, 0.002872351, 0.002868204, 0.002865724, 0.002863394, 0.002862515, 0.002865015, 0.00286796, 0.002869522, 0.002870602" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08343376, 0.09025506, 0.09707475, 0.1128218, 0.128562, 0.1649032, 0.2012291, 0.2851174, 0.3689858, 0.5627053, 0.7564091, 1.203874, 1.651332", \
                        "0.08346489, 0.09028804, 0.09710948, 0.1128525, 0.1285933, 0.1649369, 0.2012617, 0.2851497, 0.369017, 0.5627362, 0.7564394, 1.203904, 1.651363", \
                        "0.08346201, 0.09029545, 0.09712187, 0.1128839, 0.1286324, 0.1649755, 0.201303, 0.2851861, 0.3690544, 0.5627712, 0.7564763, 1.20394, 1.651397", \
                        "0.08346268, 0.09028787, 0.09712107, 0.1128815, 0.128643, 0.165007, 0.2013446, 0.2852227, 0.3690949, 0.5628102, 0.7565138, 1.203976, 1.651433", \
                        "0.08375636, 0.09056488, 0.09737104, 0.1130868, 0.1287977, 0.165095, 0.2012613, 0.2852938, 0.3691874, 0.562957, 0.7566961, 1.204138, 1.651602", \
                        "0.08391524, 0.09075072, 0.09758457, 0.1133705, 0.1291374, 0.1655611, 0.2018443, 0.2856961, 0.3694612, 0.5630464, 0.7567652, 1.204328, 1.651941", \
                        "0.08429345, 0.09109652, 0.09789883, 0.1136259, 0.1293671, 0.1657227, 0.2020554, 0.2860034, 0.3699895, 0.5636835, 0.7572749, 1.204669, 1.652062", \
                        "0.08542644, 0.09205176, 0.09872893, 0.1142496, 0.1298749, 0.1661098, 0.2024005, 0.2862762, 0.3701404, 0.5639969, 0.7577292, 1.205109, 1.652527", \
                        "0.08761725, 0.09393802, 0.1003628, 0.1154687, 0.1308169, 0.1667223, 0.2028942, 0.2866601, 0.3704761, 0.5641494, 0.7580097, 1.205331, 1.652807" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07838571, 0.07944483, 0.08048148, 0.08279507, 0.08501584, 0.08987991, 0.09447115, 0.1044009, 0.1137326, 0.1340876, 0.153609, 0.197569, 0.2410413", \
                        "0.08277878, 0.08383571, 0.08486692, 0.08716949, 0.08937854, 0.09426134, 0.0988422, 0.1087212, 0.1180546, 0.1384134, 0.1579371, 0.2018997, 0.2453727", \
                        "0.08922154, 0.09027772, 0.09130888, 0.09361057, 0.09581971, 0.1007031, 0.1052838, 0.1151903, 0.1245007, 0.1447751, 0.1643019, 0.2082665, 0.2517406", \
                        "0.09604962, 0.09710581, 0.0981368, 0.1004386, 0.1026475, 0.1075311, 0.1121116, 0.1220182, 0.1313281, 0.1516377, 0.1710557, 0.2150222, 0.258497", \
                        "0.1284143, 0.1294744, 0.1305086, 0.1328164, 0.1350297, 0.1399229, 0.1445085, 0.1544228, 0.1637385, 0.1840571, 0.203544, 0.2474282, 0.2907064", \
                        "0.1895748, 0.1907777, 0.1919409, 0.194508, 0.1969349, 0.2021638, 0.2070917, 0.2174786, 0.2271222, 0.2479247, 0.2676561, 0.3117517, 0.3551979", \
                        "0.2915338, 0.2930538, 0.2945176, 0.297711, 0.3006928, 0.3069613, 0.3126251, 0.3243891, 0.3349024, 0.3569631, 0.3774698, 0.4225072, 0.4663769", \
                        "0.3872442, 0.3890207, 0.3907273, 0.3944452, 0.3978994, 0.4051252, 0.411581, 0.4247534, 0.4362497, 0.4597235, 0.4810579, 0.5270638, 0.5713133", \
                        "0.4742949, 0.4762613, 0.4781496, 0.4822616, 0.486076, 0.4940396, 0.5011229, 0.5153436, 0.52783, 0.5526216, 0.5747422, 0.6217025, 0.6663691" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07799427, 0.08295984, 0.08792363, 0.09938653, 0.1108445, 0.1373029, 0.1637528, 0.2248412, 0.2859191, 0.4270041, 0.5680817, 0.8939827, 1.219881", \
                        "0.08428567, 0.08924648, 0.09421172, 0.1056741, 0.1171317, 0.1435895, 0.1700387, 0.2311271, 0.292205, 0.4332896, 0.5743673, 0.9002681, 1.226166", \
                        "0.09119377, 0.09615089, 0.1011057, 0.1125498, 0.1239865, 0.1504417, 0.1768917, 0.2379793, 0.2990562, 0.4401403, 0.5812178, 0.9071183, 1.233016", \
                        "0.09766871, 0.1026238, 0.1075804, 0.1190232, 0.1304606, 0.156872, 0.1833121, 0.2444, 0.3054768, 0.4465601, 0.5876368, 0.9135369, 1.239435", \
                        "0.1254529, 0.1304167, 0.1353765, 0.1468277, 0.1582695, 0.1846935, 0.2112406, 0.2721616, 0.3332074, 0.474215, 0.6152391, 0.9411409, 1.26704", \
                        "0.1809064, 0.1869379, 0.1928265, 0.2059768, 0.2186136, 0.2463115, 0.2728686, 0.3340319, 0.3951569, 0.5362523, 0.6772907, 1.003051, 1.328773", \
                        "0.2759591, 0.2847646, 0.2932408, 0.3117591, 0.3291013, 0.3659501, 0.3997071, 0.4705855, 0.5354943, 0.6775712, 0.8189546, 1.145072, 1.470959", \
                        "0.3571711, 0.3690467, 0.3804181, 0.4050689, 0.4278551, 0.4752951, 0.5176151, 0.6036545, 0.6799446, 0.8370929, 0.9808213, 1.307863, 1.634132", \
                        "0.4216094, 0.4363207, 0.4503787, 0.4807324, 0.5086528, 0.5662837, 0.617105, 0.7183259, 0.8059781, 0.981925, 1.138263, 1.469775, 1.796701" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01823958, 0.01927916, 0.02029915, 0.02260465, 0.02484971, 0.02987173, 0.03472179, 0.04552484, 0.05604666, 0.08004321, 0.1040667, 0.1601641, 0.2168776", \
                        "0.01823867, 0.01927274, 0.02030665, 0.02262117, 0.02487841, 0.0298805, 0.03473733, 0.0455831, 0.05609238, 0.08009067, 0.10411, 0.1602014, 0.2169096", \
                        "0.01823533, 0.01927439, 0.02029693, 0.02261788, 0.02488036, 0.0298777, 0.03473886, 0.04555098, 0.05609714, 0.0801565, 0.1041622, 0.1602466, 0.2169503", \
                        "0.01823784, 0.01927988, 0.02030373, 0.02261554, 0.02487764, 0.02988425, 0.03473961, 0.04555443, 0.05609924, 0.08013154, 0.1042294, 0.1603027, 0.2169958", \
                        "0.01833581, 0.01937054, 0.02038601, 0.02269716, 0.02493585, 0.0299305, 0.03477947, 0.04558845, 0.05610509, 0.08012926, 0.1041944, 0.1603375, 0.21725", \
                        "0.02113726, 0.0221243, 0.02310687, 0.02531275, 0.02746421, 0.03229334, 0.03693573, 0.04746632, 0.05777782, 0.08141429, 0.1051961, 0.160885, 0.2173941", \
                        "0.02730826, 0.02831268, 0.02930233, 0.03148365, 0.03360985, 0.03829574, 0.04281477, 0.0527844, 0.06264806, 0.08540713, 0.1085629, 0.163335, 0.2192587", \
                        "0.03258675, 0.03363795, 0.03466729, 0.03696506, 0.03916707, 0.04396656, 0.04851633, 0.05839788, 0.06801739, 0.0900414, 0.1124137, 0.1658283, 0.2209198", \
                        "0.03670022, 0.03779804, 0.03886704, 0.04126382, 0.04353812, 0.04848535, 0.05313366, 0.06318302, 0.07268412, 0.0943036, 0.1161749, 0.1684296, 0.2227449" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003215399, 0.003214507, 0.003214507, 0.003214507, 0.003214507, 0.003214508, 0.003214508, 0.003214508, 0.003214508, 0.003214509, 0.003214509, 0.003214509, 0.003214509", \
                        "0.003308596, 0.003307924, 0.00330725, 0.003305682, 0.003304096, 0.003308531, 0.003305214, 0.00329866, 0.00329866, 0.00329866, 0.003298661, 0.003298661, 0.003298661", \
                        "0.003342669, 0.003342256, 0.003341843, 0.003340916, 0.00333998, 0.003344816, 0.003340613, 0.003344855, 0.003336773, 0.003329947, 0.003329947, 0.003329947, 0.003329947", \
                        "0.003359257, 0.003358958, 0.003358658, 0.003357992, 0.003357324, 0.003358395, 0.003359479, 0.00335639, 0.003355047, 0.003351964, 0.003345281, 0.003345281, 0.003345281", \
                        "0.003386972, 0.003386846, 0.003386719, 0.003386427, 0.003386137, 0.003386622, 0.003386354, 0.00338575, 0.003385161, 0.003383819, 0.003382474, 0.003379291, 0.003371033", \
                        "0.003409415, 0.003408035, 0.003407891, 0.003402648, 0.003402526, 0.003402251, 0.00340263, 0.003402373, 0.003402122, 0.003401543, 0.003400959, 0.003399585, 0.003398178", \
                        "0.003427848, 0.003427775, 0.003427701, 0.003427541, 0.003427384, 0.003427052, 0.003426726, 0.003414116, 0.003414011, 0.003413767, 0.003413518, 0.003412922, 0.003412313", \
                        "0.003442851, 0.003442797, 0.003442743, 0.003442629, 0.003442514, 0.003442289, 0.003442063, 0.003441606, 0.003422646, 0.003422501, 0.003422706, 0.003421998, 0.00342163", \
                        "0.003453852, 0.003453806, 0.003453761, 0.003453666, 0.003453571, 0.003453391, 0.00345321, 0.003452862, 0.003452512, 0.003430437, 0.003430332, 0.003430078, 0.003429813" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003427879, 0.003427753, 0.003427753, 0.003427753, 0.003427753, 0.003427753, 0.003427753, 0.003427753, 0.003427752, 0.003427752, 0.003427752, 0.003427752, 0.003427752", \
                        "0.003575625, 0.003575699, 0.003575767, 0.003575967, 0.003576188, 0.003575832, 0.003575997, 0.003576633, 0.003576632, 0.003576632, 0.003576632, 0.003576632, 0.003576632", \
                        "0.003717411, 0.003717436, 0.003717467, 0.003717518, 0.003717586, 0.00371748, 0.003717553, 0.00371767, 0.003717864, 0.00371833, 0.00371833, 0.00371833, 0.00371833", \
                        "0.003833784, 0.003833797, 0.003833809, 0.003833847, 0.003833883, 0.003833822, 0.003833854, 0.003833936, 0.003834009, 0.003834219, 0.00383471, 0.00383471, 0.00383471", \
                        "0.004153381, 0.004153377, 0.004153371, 0.00415336, 0.004153348, 0.004153368, 0.004153358, 0.004153332, 0.004153306, 0.004153239, 0.004153171, 0.004152974, 0.004152087", \
                        "0.004571729, 0.004558107, 0.00454687, 0.00453986, 0.004538279, 0.004537694, 0.004541953, 0.004558655, 0.004564745, 0.004567526, 0.004568562, 0.004569438, 0.00456959", \
                        "0.004757661, 0.004756089, 0.004753995, 0.004746855, 0.004736278, 0.004701023, 0.004660808, 0.004664389, 0.004664186, 0.004662698, 0.004659435, 0.004654384, 0.004659928", \
                        "0.004750866, 0.004750843, 0.004750801, 0.004750571, 0.004750016, 0.004746236, 0.004736867, 0.004691664, 0.00466136, 0.004661369, 0.004661365, 0.004660951, 0.004659354", \
                        "0.004742131, 0.004742134, 0.004742136, 0.004742135, 0.004742119, 0.004741855, 0.004740699, 0.004729057, 0.004699834, 0.004655718, 0.004655728, 0.004655743, 0.00465567" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08340736, 0.09022143, 0.09703488, 0.1127825, 0.1285343, 0.1648945, 0.2012244, 0.2851159, 0.3689852, 0.5627052, 0.7564091, 1.203874, 1.651332", \
                        "0.08343182, 0.09024872, 0.09707261, 0.1128196, 0.1285749, 0.1649292, 0.2012553, 0.2851466, 0.3690161, 0.5627353, 0.7564396, 1.203905, 1.651362", \
                        "0.0834322, 0.09025332, 0.09708465, 0.112853, 0.1286195, 0.1649716, 0.2012933, 0.2851865, 0.3690552, 0.5627722, 0.7564743, 1.20394, 1.651397", \
                        "0.08345285, 0.0902648, 0.09709053, 0.1128552, 0.1286165, 0.1650174, 0.2013471, 0.2852266, 0.3690874, 0.5628075, 0.7565108, 1.203977, 1.651432", \
                        "0.08573333, 0.09217841, 0.09867882, 0.1138097, 0.1291011, 0.165065, 0.2012673, 0.2852855, 0.3691868, 0.562952, 0.7566782, 1.204143, 1.651602", \
                        "0.1032993, 0.1089316, 0.1145201, 0.1277492, 0.1413795, 0.1739857, 0.207553, 0.2875412, 0.3695736, 0.5630038, 0.7567661, 1.204342, 1.651933", \
                        "0.1503792, 0.1566316, 0.1627961, 0.1767109, 0.1903297, 0.2209469, 0.2509563, 0.3200679, 0.3935447, 0.5728489, 0.7597163, 1.204464, 1.651993", \
                        "0.2017882, 0.2087894, 0.2156447, 0.2309213, 0.2456887, 0.2782404, 0.3095815, 0.3792061, 0.4471475, 0.6101129, 0.7848392, 1.210644, 1.652219", \
                        "0.2503469, 0.2580921, 0.2656315, 0.2823875, 0.2983966, 0.3332737, 0.3662593, 0.4385882, 0.5079922, 0.6641385, 0.827212, 1.233621, 1.661582" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
