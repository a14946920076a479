/* elt_ebufn_perimeter_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_ebufn_perimeter_tt") {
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
            capacitance : 0.003043049;
            fall_capacitance : 0.003043049;
            rise_capacitance : 0.003042934;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=1, fall A=0 (Z held at 1 by a DC source; largest of 2, spread 0.48% rise, 0.00% fall); creep to 50 ns +0.000% rise, -0.000% fall */
            capacitance : 0.004046222;
            fall_capacitance : 0.004046172;
            rise_capacitance : 0.004046222;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=0 TE_B=1, fall A=0 TE_B=1 (Z driven with the driver off; largest of 2, spread 44.70% rise, 50.94% fall); creep to 50 ns +2.736% rise, +0.002% fall */
            capacitance : 0.00399982;
            fall_capacitance : 0.00399982;
            rise_capacitance : 0.003672078;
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
                        "0.08755634, 0.0888339, 0.09005846, 0.09272652, 0.09521612, 0.1004891, 0.1053111, 0.1154533, 0.1248032, 0.1449973, 0.1643252, 0.2079909, 0.2513239", \
                        "0.09146747, 0.09273229, 0.09394667, 0.09659278, 0.09906237, 0.1042973, 0.1091007, 0.1192354, 0.128583, 0.1487754, 0.1681027, 0.2117678, 0.2550997", \
                        "0.09762952, 0.09889032, 0.1001005, 0.1027397, 0.1052052, 0.1104737, 0.1152746, 0.1253822, 0.1347067, 0.1548229, 0.1741509, 0.2178142, 0.2611454", \
                        "0.1042611, 0.1055197, 0.1067278, 0.1093637, 0.1118273, 0.1170531, 0.1218936, 0.132, 0.1413244, 0.1614703, 0.180698, 0.2243615, 0.2676908", \
                        "0.1363351, 0.1375933, 0.1388011, 0.1414404, 0.1439073, 0.1491872, 0.1539983, 0.1641265, 0.1734644, 0.1936299, 0.2129262, 0.2565186, 0.299673", \
                        "0.2036296, 0.2050567, 0.2064193, 0.2093705, 0.2121006, 0.2178124, 0.2229635, 0.2336296, 0.2434188, 0.2639146, 0.283305, 0.3268983, 0.3701018", \
                        "0.3165317, 0.3183574, 0.3201014, 0.3238638, 0.3273201, 0.3344366, 0.3406867, 0.3532209, 0.3640632, 0.3862089, 0.4064951, 0.4509581, 0.4944927", \
                        "0.4203318, 0.4224553, 0.4244807, 0.4288565, 0.4328776, 0.441162, 0.4484169, 0.4626986, 0.474965, 0.4989095, 0.5201086, 0.5653641, 0.6089794", \
                        "0.5129103, 0.5152438, 0.5174724, 0.5222844, 0.5267127, 0.5358404, 0.5438377, 0.5595541, 0.5729499, 0.5986694, 0.6208292, 0.6670187, 0.7108613" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09685173, 0.1025577, 0.1081835, 0.1209317, 0.1334088, 0.1615435, 0.1890834, 0.2516045, 0.3134301, 0.4553262, 0.5967584, 0.9229983, 1.249033", \
                        "0.0987892, 0.1044423, 0.1100584, 0.122838, 0.135412, 0.1638465, 0.1917024, 0.2548152, 0.3170343, 0.4594422, 0.601133, 0.9276388, 1.253784", \
                        "0.1008897, 0.1065132, 0.1120813, 0.1248426, 0.1374196, 0.1659292, 0.1939192, 0.2573784, 0.3198925, 0.4627372, 0.6046773, 0.9314681, 1.25774", \
                        "0.1026102, 0.1081899, 0.1137302, 0.1263976, 0.1389257, 0.1674103, 0.1953789, 0.2590292, 0.3217471, 0.4649399, 0.6070889, 0.9341374, 1.260533", \
                        "0.1076636, 0.1131077, 0.1185264, 0.1309695, 0.1433199, 0.1715618, 0.1996229, 0.2631498, 0.3261172, 0.4698354, 0.6122664, 0.9400926, 1.266913", \
                        "0.1099364, 0.1152649, 0.1205763, 0.1327973, 0.1449574, 0.1728632, 0.2005642, 0.2639944, 0.3268774, 0.4708342, 0.6138264, 0.9419271, 1.268927", \
                        "0.09769655, 0.1028784, 0.1080528, 0.1199845, 0.1318885, 0.159296, 0.1866046, 0.2494067, 0.3119328, 0.4557239, 0.5987796, 0.9275959, 1.254836", \
                        "0.07062505, 0.07570971, 0.08079341, 0.09253865, 0.1042776, 0.1313768, 0.1584297, 0.2207925, 0.2829896, 0.42618, 0.569101, 0.8979552, 1.225476", \
                        "0.03654031, 0.04156438, 0.04658496, 0.0581937, 0.06981527, 0.09668714, 0.1235753, 0.1856376, 0.2476056, 0.3904542, 0.5329976, 0.861666, 1.189525" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.02164357, 0.02255927, 0.02346405, 0.02552835, 0.02755364, 0.03213715, 0.03663183, 0.04681054, 0.05688808, 0.08027039, 0.1040013, 0.1599163, 0.216655", \
                        "0.02166298, 0.02257886, 0.02348306, 0.02555794, 0.02759757, 0.03220244, 0.03670234, 0.04686903, 0.05694642, 0.08031816, 0.1040477, 0.1599541, 0.2166872", \
                        "0.02166807, 0.02258951, 0.02349881, 0.02556189, 0.02758896, 0.03216934, 0.03666506, 0.0468592, 0.05693612, 0.08039967, 0.1041021, 0.1599998, 0.2167281", \
                        "0.02168727, 0.02260502, 0.0235123, 0.02557687, 0.02762019, 0.03222164, 0.03667013, 0.04686214, 0.0569548, 0.08035662, 0.1041733, 0.1600567, 0.2167742", \
                        "0.02182965, 0.02274305, 0.0236492, 0.02570251, 0.02773453, 0.03227092, 0.03674597, 0.04690676, 0.05698688, 0.08038408, 0.1041342, 0.1601026, 0.2170156", \
                        "0.02657031, 0.02740932, 0.02824584, 0.03012039, 0.03198211, 0.03621616, 0.04043198, 0.05003264, 0.05955061, 0.08212962, 0.1053059, 0.1605747, 0.2170849", \
                        "0.03736658, 0.0382974, 0.03919347, 0.04117738, 0.04306736, 0.04718485, 0.051133, 0.05990627, 0.06876654, 0.08986009, 0.1118863, 0.1652833, 0.2205531", \
                        "0.04620931, 0.04724652, 0.0482534, 0.05044439, 0.05251959, 0.05696639, 0.06107692, 0.06990335, 0.07827495, 0.09809624, 0.1187695, 0.1698494, 0.2237898", \
                        "0.05298949, 0.05410476, 0.05518375, 0.05755755, 0.05979202, 0.06452187, 0.06887631, 0.07803311, 0.08640937, 0.1056031, 0.1254037, 0.1745164, 0.2270572" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002588745, 0.002588933, 0.002589116, 0.002589434, 0.002589723, 0.00259021, 0.002590541, 0.00259101, 0.002591278, 0.002591604, 0.002591767, 0.002591948, 0.002592031", \
                        "0.002665573, 0.002665163, 0.002664739, 0.002663744, 0.002662718, 0.002660147, 0.002659394, 0.002659546, 0.002659637, 0.002659752, 0.002659811, 0.002659878, 0.00265991", \
                        "0.00269491, 0.002694648, 0.002694386, 0.002693766, 0.002694907, 0.002694391, 0.002693847, 0.002692561, 0.002691243, 0.00268626, 0.002686292, 0.002686328, 0.002686346", \
                        "0.002709233, 0.002709039, 0.002708843, 0.002708401, 0.00270795, 0.00270692, 0.002708447, 0.002707519, 0.002706567, 0.002705724, 0.002699358, 0.002699382, 0.002699393", \
                        "0.002733114, 0.002733025, 0.002732936, 0.002732734, 0.00273253, 0.002732913, 0.002732733, 0.002732316, 0.002731897, 0.002730921, 0.002729916, 0.002727527, 0.002721291", \
                        "0.00274602, 0.002745979, 0.002745939, 0.00274585, 0.002745761, 0.00274556, 0.002745954, 0.002744887, 0.002745477, 0.002745055, 0.002744624, 0.002743591, 0.002742524", \
                        "0.002752843, 0.002752825, 0.002752807, 0.002752769, 0.002752804, 0.002752644, 0.002752557, 0.002752678, 0.002752603, 0.002752427, 0.002752243, 0.0027518, 0.002751351", \
                        "0.002755739, 0.002755726, 0.002755713, 0.00275569, 0.002755666, 0.002755614, 0.002755563, 0.002755446, 0.002755589, 0.002755488, 0.002755382, 0.002755123, 0.00275485", \
                        "0.002757122, 0.00275711, 0.0027571, 0.002757082, 0.002757065, 0.002757029, 0.002756994, 0.002756913, 0.002757018, 0.002756946, 0.002756874, 0.002756694, 0.002756502" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002173675, 0.00217391, 0.002174143, 0.002174661, 0.002175147, 0.002176133, 0.002176948, 0.002178338, 0.002179282, 0.00218056, 0.002181267, 0.002182103, 0.002182514", \
                        "0.002230973, 0.00223042, 0.00223032, 0.002234843, 0.002230007, 0.002229843, 0.002229798, 0.002229887, 0.00223006, 0.002230455, 0.002230756, 0.002231194, 0.002231437", \
                        "0.002280676, 0.002279876, 0.002279146, 0.002277479, 0.002275965, 0.002275456, 0.0022751, 0.002274601, 0.002274347, 0.002274124, 0.002274078, 0.002274115, 0.002274176", \
                        "0.002319459, 0.002318821, 0.002321944, 0.002316851, 0.002315487, 0.002312919, 0.00231209, 0.00231139, 0.002310952, 0.002310416, 0.002310168, 0.002309946, 0.002309876", \
                        "0.002439219, 0.002437655, 0.002437326, 0.002436762, 0.002436224, 0.002434902, 0.002436343, 0.002430992, 0.002430585, 0.00242738, 0.002427424, 0.002426836, 0.002426535", \
                        "0.002587953, 0.002587786, 0.002587611, 0.002587222, 0.00258685, 0.00258602, 0.00258514, 0.00258374, 0.002583118, 0.002581624, 0.002579948, 0.002581594, 0.002580859", \
                        "0.002828529, 0.002828413, 0.0028283, 0.002828039, 0.002827789, 0.002827224, 0.002826696, 0.002825549, 0.002824511, 0.002823215, 0.002822342, 0.002820799, 0.00281917", \
                        "0.003038034, 0.003038279, 0.003038512, 0.003038964, 0.003039188, 0.003039402, 0.003039383, 0.003038956, 0.00303826, 0.003036189, 0.003035611, 0.003033823, 0.00303217", \
                        "0.003201958, 0.003204204, 0.003206281, 0.003209696, 0.003212371, 0.003216414, 0.003218796, 0.003221056, 0.003221443, 0.003218169, 0.003214385, 0.003212305, 0.003210969" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002334803, 0.002334882, 0.002334946, 0.002335119, 0.002335231, 0.00233544, 0.00233559, 0.002335824, 0.002336003, 0.002336233, 0.002336353, 0.00233649, 0.002336555", \
                        "0.002360604, 0.002360546, 0.002360519, 0.00236053, 0.00236063, 0.002361303, 0.002361139, 0.002360904, 0.00236079, 0.00236068, 0.002360637, 0.002360595, 0.00236058", \
                        "0.002412653, 0.002412199, 0.002411853, 0.0024112, 0.002410752, 0.002409341, 0.00240882, 0.002408295, 0.002408178, 0.002409136, 0.002408846, 0.002408535, 0.002408394", \
                        "0.002469773, 0.0024691, 0.00246851, 0.00246739, 0.002466537, 0.002465194, 0.002463675, 0.002462442, 0.002461868, 0.002461537, 0.002462538, 0.002461974, 0.002461714", \
                        "0.002712717, 0.002712164, 0.00271163, 0.002710488, 0.002709481, 0.002707438, 0.002706002, 0.002703842, 0.002702567, 0.002700958, 0.002700223, 0.002699725, 0.002700809", \
                        "0.003029271, 0.00302912, 0.003029754, 0.003034524, 0.003043783, 0.003074848, 0.003098864, 0.003123304, 0.003137058, 0.003153827, 0.00316234, 0.003171624, 0.003175715", \
                        "0.003321599, 0.003321584, 0.003321567, 0.003321523, 0.003321471, 0.003321305, 0.003321062, 0.003320011, 0.003318018, 0.003307724, 0.00329268, 0.003283667, 0.003304296", \
                        "0.003324814, 0.003324818, 0.003324822, 0.003324829, 0.003324836, 0.00332485, 0.003324864, 0.003324895, 0.003324857, 0.003324858, 0.003324727, 0.003322117, 0.003314891", \
                        "0.003324972, 0.003324975, 0.003324978, 0.003324983, 0.003324988, 0.003324999, 0.003325009, 0.003325031, 0.003325005, 0.003325024, 0.003325043, 0.003325039, 0.003324563" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002930711, 0.002929234, 0.002927856, 0.002925012, 0.00292257, 0.002918103, 0.002914782, 0.002909615, 0.002906437, 0.002902408, 0.002900319, 0.002897973, 0.002896869", \
                        "0.003485516, 0.003484244, 0.003482743, 0.003480129, 0.003477301, 0.003473041, 0.003470044, 0.003465644, 0.003463023, 0.00345977, 0.003458188, 0.003456205, 0.003455177", \
                        "0.003754035, 0.003754346, 0.003754617, 0.003755084, 0.003754862, 0.003756175, 0.003756993, 0.003758056, 0.00375858, 0.003759073, 0.003759225, 0.003759287, 0.003759273", \
                        "0.003736356, 0.003736801, 0.00373721, 0.003737784, 0.003738252, 0.003739499, 0.003739376, 0.003740772, 0.003741588, 0.003742562, 0.003743021, 0.003743468, 0.003743641", \
                        "0.003632065, 0.003632615, 0.003633018, 0.003633599, 0.00363399, 0.003634579, 0.003636525, 0.003637086, 0.003637035, 0.00363745, 0.003636193, 0.003637062, 0.003637534", \
                        "0.003491926, 0.003491627, 0.003491335, 0.003490711, 0.003490295, 0.00349065, 0.003491963, 0.003492897, 0.003493375, 0.00349423, 0.003494991, 0.003496288, 0.003489465", \
                        "0.003255363, 0.003255437, 0.003255508, 0.003255661, 0.003255786, 0.003256007, 0.003256093, 0.003255975, 0.003255942, 0.003257133, 0.003257771, 0.003258473, 0.003259162", \
                        "0.003046615, 0.003046343, 0.003046082, 0.003045567, 0.003045286, 0.003044918, 0.003044787, 0.003044793, 0.003044978, 0.003045685, 0.00304584, 0.003047402, 0.003048516", \
                        "0.002883042, 0.002880778, 0.002878823, 0.002875222, 0.002872508, 0.00286836, 0.00286588, 0.002863549, 0.00286267, 0.002865173, 0.00286812, 0.002869683, 0.002870763" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08343474, 0.09025602, 0.09707573, 0.1128227, 0.1285629, 0.1649041, 0.2012301, 0.2851183, 0.3689868, 0.5627062, 0.7564101, 1.203875, 1.651333", \
                        "0.08346586, 0.09028899, 0.09711044, 0.1128534, 0.1285943, 0.1649379, 0.2012627, 0.2851506, 0.369018, 0.5627372, 0.7564404, 1.203905, 1.651363", \
                        "0.08346297, 0.09029643, 0.09712284, 0.1128849, 0.1286333, 0.1649765, 0.201304, 0.285187, 0.3690554, 0.5627722, 0.7564773, 1.203941, 1.651398", \
                        "0.08346365, 0.09028888, 0.09712204, 0.1128825, 0.128644, 0.1650079, 0.2013456, 0.2852237, 0.3690959, 0.5628112, 0.7565147, 1.203977, 1.651434", \
                        "0.08375732, 0.09056587, 0.09737202, 0.1130877, 0.1287987, 0.1650959, 0.2012623, 0.2852947, 0.3691884, 0.562958, 0.7566971, 1.204139, 1.651603", \
                        "0.08391621, 0.09075169, 0.09758555, 0.1133715, 0.1291384, 0.1655621, 0.2018452, 0.2856971, 0.3694622, 0.5630473, 0.7567662, 1.204329, 1.651942", \
                        "0.08429442, 0.09109747, 0.09789979, 0.1136268, 0.1293681, 0.1657237, 0.2020563, 0.2860043, 0.3699904, 0.5636845, 0.7572759, 1.20467, 1.652063", \
                        "0.08542732, 0.0920526, 0.0987298, 0.1142505, 0.1298758, 0.1661107, 0.2024014, 0.2862771, 0.3701414, 0.5639979, 0.7577302, 1.20511, 1.652528", \
                        "0.08761791, 0.09393891, 0.1003637, 0.1154695, 0.1308178, 0.1667231, 0.2028952, 0.2866611, 0.3704771, 0.5641503, 0.7580106, 1.205332, 1.652808" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07838814, 0.07944722, 0.08048383, 0.08279734, 0.08501802, 0.08988188, 0.09447291, 0.1044022, 0.1137334, 0.1340871, 0.1536071, 0.1975638, 0.2410325", \
                        "0.08278108, 0.08383798, 0.08486916, 0.08717164, 0.0893806, 0.0942632, 0.09884385, 0.1087224, 0.1180552, 0.1384127, 0.1579351, 0.2018943, 0.2453638", \
                        "0.0892238, 0.09027995, 0.09131105, 0.09361267, 0.09582173, 0.1007048, 0.1052854, 0.1151914, 0.1245013, 0.1447745, 0.1642999, 0.208261, 0.2517317", \
                        "0.09605186, 0.09710801, 0.09813896, 0.1004406, 0.1026495, 0.1075329, 0.1121132, 0.1220192, 0.1313287, 0.151637, 0.1710536, 0.2150167, 0.258488", \
                        "0.1284167, 0.1294767, 0.1305109, 0.1328186, 0.1350318, 0.1399248, 0.1445102, 0.154424, 0.1637392, 0.1840565, 0.203542, 0.2474229, 0.2906975", \
                        "0.1895786, 0.1907815, 0.1919446, 0.1945117, 0.1969385, 0.2021672, 0.2070949, 0.2174812, 0.2271243, 0.2479256, 0.2676557, 0.3117478, 0.3551906", \
                        "0.2915402, 0.2930602, 0.2945239, 0.2977173, 0.3006989, 0.3069673, 0.3126309, 0.3243945, 0.3349073, 0.3569669, 0.3774723, 0.4225064, 0.466373", \
                        "0.387253, 0.3890294, 0.3907361, 0.3944537, 0.397908, 0.4051334, 0.4115892, 0.4247612, 0.436257, 0.4597297, 0.481063, 0.5270663, 0.571312", \
                        "0.4743058, 0.4762722, 0.4781604, 0.4822724, 0.4860865, 0.4940501, 0.5011331, 0.5153534, 0.5278394, 0.55263, 0.5747495, 0.6217069, 0.66637" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07799504, 0.0829606, 0.08792439, 0.09938729, 0.1108453, 0.1373037, 0.1637536, 0.224842, 0.2859199, 0.4270048, 0.5680825, 0.8939834, 1.219882", \
                        "0.08428644, 0.08924724, 0.09421249, 0.1056749, 0.1171325, 0.1435903, 0.1700395, 0.2311279, 0.2922058, 0.4332903, 0.5743681, 0.9002688, 1.226167", \
                        "0.09119454, 0.09615165, 0.1011064, 0.1125506, 0.1239873, 0.1504425, 0.1768924, 0.23798, 0.299057, 0.440141, 0.5812186, 0.9071191, 1.233017", \
                        "0.09766947, 0.1026246, 0.1075811, 0.119024, 0.1304614, 0.1568727, 0.1833129, 0.2444007, 0.3054776, 0.4465609, 0.5876375, 0.9135377, 1.239436", \
                        "0.1254537, 0.1304175, 0.1353773, 0.1468285, 0.1582703, 0.1846943, 0.2112413, 0.2721623, 0.3332082, 0.4742158, 0.6152398, 0.9411417, 1.26704", \
                        "0.1809073, 0.1869388, 0.1928274, 0.2059777, 0.2186145, 0.2463123, 0.2728694, 0.3340327, 0.3951577, 0.5362531, 0.6772915, 1.003052, 1.328774", \
                        "0.2759606, 0.284766, 0.2932422, 0.3117603, 0.3291024, 0.3659512, 0.3997081, 0.4705863, 0.5354951, 0.677572, 0.8189554, 1.145073, 1.47096", \
                        "0.357173, 0.3690486, 0.3804199, 0.4050705, 0.4278566, 0.4752965, 0.5176163, 0.6036556, 0.6799455, 0.8370938, 0.9808221, 1.307864, 1.634132", \
                        "0.4216118, 0.436323, 0.4503809, 0.4807344, 0.5086546, 0.5662853, 0.6171065, 0.7183271, 0.8059792, 0.9819259, 1.138264, 1.469776, 1.796702" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01823922, 0.01927872, 0.02029871, 0.02260401, 0.02484898, 0.02987064, 0.03472042, 0.04552271, 0.0560437, 0.08003827, 0.1040596, 0.1601522, 0.2168607", \
                        "0.01823835, 0.01927244, 0.02030619, 0.02262059, 0.02487765, 0.02987949, 0.03473595, 0.04558097, 0.05608941, 0.08008575, 0.104103, 0.1601894, 0.2168927", \
                        "0.01823494, 0.01927395, 0.02029646, 0.02261733, 0.02487964, 0.02987695, 0.0347375, 0.04554884, 0.05609421, 0.08015158, 0.1041553, 0.1602346, 0.2169335", \
                        "0.0182375, 0.01927951, 0.02030321, 0.02261489, 0.02487694, 0.02988323, 0.03473825, 0.04555231, 0.05609631, 0.08012662, 0.1042225, 0.1602907, 0.2169788", \
                        "0.01833539, 0.01937011, 0.02038551, 0.02269658, 0.02493502, 0.02992939, 0.03477808, 0.04558632, 0.05610219, 0.0801244, 0.1041875, 0.1603258, 0.2172331", \
                        "0.02113702, 0.02212406, 0.02310638, 0.02531224, 0.02746338, 0.03229224, 0.03693384, 0.04746421, 0.05777487, 0.0814094, 0.1051891, 0.1608729, 0.217377", \
                        "0.02730778, 0.02831224, 0.0293021, 0.03148359, 0.03360961, 0.03829477, 0.04281385, 0.05278281, 0.06264538, 0.08540249, 0.1085562, 0.1633234, 0.2192424", \
                        "0.03258644, 0.03363749, 0.03466706, 0.03696465, 0.03916676, 0.04396577, 0.04851545, 0.05839657, 0.06801498, 0.0900374, 0.1124077, 0.1658105, 0.2209033", \
                        "0.03670019, 0.03779825, 0.03886642, 0.04126359, 0.04353751, 0.0484844, 0.05313243, 0.06318149, 0.07268223, 0.09430004, 0.1161691, 0.1684188, 0.2227265" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.00321557, 0.003214678, 0.003214678, 0.003214678, 0.003214678, 0.003214679, 0.003214679, 0.003214679, 0.003214679, 0.00321468, 0.00321468, 0.00321468, 0.00321468", \
                        "0.003308772, 0.003308101, 0.003307426, 0.003305858, 0.003304272, 0.003308707, 0.00330539, 0.003298836, 0.003298837, 0.003298837, 0.003298837, 0.003298837, 0.003298837", \
                        "0.003342848, 0.003342434, 0.003342022, 0.003341094, 0.003340159, 0.003344592, 0.003340791, 0.003345034, 0.003336951, 0.003330125, 0.003330125, 0.003330125, 0.003330125", \
                        "0.003359437, 0.003359137, 0.003358837, 0.003358171, 0.003357503, 0.003358575, 0.003359658, 0.003356569, 0.003355226, 0.003352143, 0.00334546, 0.00334546, 0.00334546", \
                        "0.003387153, 0.003387026, 0.003386899, 0.003386608, 0.003386318, 0.003386803, 0.003386535, 0.003385931, 0.003385341, 0.003383999, 0.003382655, 0.003379471, 0.003371213", \
                        "0.003409596, 0.003408216, 0.003408072, 0.003402829, 0.003402708, 0.003402432, 0.003402812, 0.003402554, 0.003402303, 0.003401724, 0.003401141, 0.003399766, 0.003398359", \
                        "0.003428029, 0.003427957, 0.003427882, 0.003427723, 0.003427566, 0.003427234, 0.003426907, 0.003414297, 0.003414193, 0.003413948, 0.003413699, 0.003413104, 0.003412495", \
                        "0.003443033, 0.003442979, 0.003442924, 0.00344281, 0.003442696, 0.003442471, 0.003442245, 0.003441788, 0.003422828, 0.003422683, 0.003422888, 0.00342218, 0.003421812", \
                        "0.003454033, 0.003453988, 0.003453943, 0.003453848, 0.003453752, 0.003453573, 0.003453392, 0.003453044, 0.003452694, 0.003430618, 0.003430514, 0.00343026, 0.003429995" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003428006, 0.00342788, 0.00342788, 0.00342788, 0.00342788, 0.00342788, 0.00342788, 0.003427879, 0.003427879, 0.003427879, 0.003427879, 0.003427879, 0.003427879", \
                        "0.003575751, 0.003575825, 0.003575893, 0.003576093, 0.003576313, 0.003575957, 0.003576123, 0.003576758, 0.003576758, 0.003576758, 0.003576757, 0.003576757, 0.003576757", \
                        "0.003717536, 0.00371756, 0.003717592, 0.003717642, 0.003717711, 0.003717606, 0.003717677, 0.003717795, 0.003717989, 0.003718455, 0.003718455, 0.003718455, 0.003718455", \
                        "0.003833909, 0.003833922, 0.003833934, 0.003833972, 0.003834008, 0.003833947, 0.003833979, 0.003834061, 0.003834134, 0.003834344, 0.003834835, 0.003834835, 0.003834835", \
                        "0.004153521, 0.004153517, 0.004153512, 0.004153501, 0.004153488, 0.004153508, 0.004153498, 0.004153473, 0.004153447, 0.00415338, 0.004153312, 0.004153115, 0.004152228", \
                        "0.004571891, 0.00455827, 0.004547033, 0.004540014, 0.004538434, 0.00453785, 0.004542111, 0.004558815, 0.004564904, 0.004567686, 0.004568722, 0.004569599, 0.00456975", \
                        "0.004757851, 0.004756278, 0.004754184, 0.004747044, 0.004736466, 0.004701211, 0.004660996, 0.004664578, 0.004664375, 0.004662887, 0.004659624, 0.004654572, 0.004660116", \
                        "0.004751056, 0.004751033, 0.004750991, 0.004750761, 0.004750206, 0.004746425, 0.004737056, 0.004691853, 0.00466155, 0.004661559, 0.004661555, 0.004661141, 0.004659544", \
                        "0.004742321, 0.004742324, 0.004742326, 0.004742325, 0.004742309, 0.004742045, 0.004740889, 0.004729246, 0.004700024, 0.004655908, 0.004655918, 0.004655933, 0.00465586" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08340834, 0.09022241, 0.09703585, 0.1127835, 0.1285353, 0.1648955, 0.2012254, 0.2851169, 0.3689862, 0.5627062, 0.7564101, 1.203875, 1.651333", \
                        "0.08343281, 0.09024971, 0.09707359, 0.1128206, 0.1285759, 0.1649301, 0.2012563, 0.2851476, 0.369017, 0.5627363, 0.7564406, 1.203906, 1.651363", \
                        "0.08343316, 0.09025432, 0.09708563, 0.112854, 0.1286205, 0.1649726, 0.2012943, 0.2851875, 0.3690562, 0.5627732, 0.7564753, 1.203941, 1.651398", \
                        "0.08345382, 0.0902658, 0.0970915, 0.1128561, 0.1286175, 0.1650184, 0.2013481, 0.2852275, 0.3690883, 0.5628085, 0.7565118, 1.203978, 1.651433", \
                        "0.08573425, 0.0921793, 0.09867974, 0.1138106, 0.1291021, 0.1650659, 0.2012683, 0.2852865, 0.3691877, 0.562953, 0.7566792, 1.204144, 1.651603", \
                        "0.1033001, 0.1089324, 0.1145209, 0.12775, 0.1413803, 0.1739866, 0.2075539, 0.2875422, 0.3695746, 0.5630048, 0.7567671, 1.204343, 1.651934", \
                        "0.15038, 0.1566324, 0.162797, 0.1767117, 0.1903305, 0.2209476, 0.2509571, 0.3200687, 0.3935456, 0.5728499, 0.7597172, 1.204465, 1.651994", \
                        "0.2017891, 0.2087904, 0.2156456, 0.2309221, 0.2456895, 0.2782412, 0.3095822, 0.3792068, 0.4471483, 0.6101137, 0.78484, 1.210645, 1.65222", \
                        "0.2503478, 0.2580931, 0.2656324, 0.2823883, 0.2983974, 0.3332746, 0.3662601, 0.438589, 0.507993, 0.6641392, 0.8272128, 1.233622, 1.661583" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
