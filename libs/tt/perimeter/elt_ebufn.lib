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
                        "0.0914757, 0.0927432, 0.09395979, 0.09661178, 0.09908772, 0.1043381, 0.1091007, 0.1192354, 0.128583, 0.1487754, 0.1681027, 0.2117678, 0.2550997", \
                        "0.09763836, 0.09890223, 0.1001153, 0.1027601, 0.1052316, 0.1104732, 0.1152742, 0.1253819, 0.1347067, 0.1548229, 0.1741509, 0.2178142, 0.2611454", \
                        "0.1042694, 0.1055306, 0.1067428, 0.1093849, 0.1118538, 0.1170931, 0.121893, 0.1319999, 0.1413244, 0.1614703, 0.180698, 0.2243615, 0.2676908", \
                        "0.1363453, 0.137605, 0.1388165, 0.1414614, 0.1439344, 0.149186, 0.1539983, 0.1641255, 0.173463, 0.1936285, 0.2129249, 0.2565186, 0.299673", \
                        "0.2036398, 0.2050691, 0.2064357, 0.2093935, 0.2121299, 0.217858, 0.2230252, 0.2337231, 0.243418, 0.2639136, 0.2833047, 0.326898, 0.3701011", \
                        "0.3165406, 0.3183684, 0.3201153, 0.3238821, 0.3273428, 0.3344759, 0.3407441, 0.3532189, 0.3640613, 0.3862071, 0.4064932, 0.4509572, 0.4944942", \
                        "0.4203392, 0.4224645, 0.4244962, 0.4288773, 0.4329057, 0.4411997, 0.4484718, 0.4627896, 0.4749634, 0.4989085, 0.5201066, 0.5653611, 0.6089773", \
                        "0.5129209, 0.5152579, 0.51749, 0.5223078, 0.526742, 0.5358848, 0.543893, 0.5596419, 0.5729492, 0.5986704, 0.6208248, 0.6670156, 0.7108575" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09685173, 0.1025577, 0.1081835, 0.1209317, 0.1334088, 0.1615435, 0.1890834, 0.2516045, 0.3134301, 0.4553262, 0.5967584, 0.9229983, 1.249033", \
                        "0.09876835, 0.1044423, 0.1100584, 0.122838, 0.135412, 0.1638465, 0.1917024, 0.2548152, 0.3170343, 0.4594422, 0.601133, 0.9276388, 1.253784", \
                        "0.1008896, 0.1065177, 0.1121041, 0.1248511, 0.1374184, 0.1659292, 0.1939192, 0.2573784, 0.3198925, 0.4627372, 0.6046773, 0.9314681, 1.25774", \
                        "0.102459, 0.1081234, 0.1137367, 0.1263338, 0.1388079, 0.1673405, 0.1953789, 0.2590292, 0.3217471, 0.4649399, 0.6070889, 0.9341374, 1.260533", \
                        "0.1075809, 0.1130012, 0.1184637, 0.1309204, 0.1432768, 0.1715273, 0.1996229, 0.2631498, 0.3261172, 0.4698354, 0.6122664, 0.9400926, 1.266913", \
                        "0.1098972, 0.1152232, 0.1205354, 0.1326763, 0.1448399, 0.1727732, 0.2005172, 0.2639944, 0.3268774, 0.4708342, 0.6138264, 0.9419271, 1.268927", \
                        "0.09766176, 0.1028435, 0.1080155, 0.1199427, 0.1318461, 0.159249, 0.186443, 0.2493014, 0.3118969, 0.4557239, 0.5987796, 0.9275959, 1.254836", \
                        "0.07059936, 0.07568203, 0.08076413, 0.09250623, 0.104243, 0.1313326, 0.1583844, 0.2205442, 0.2828151, 0.42616, 0.569101, 0.8979552, 1.225476", \
                        "0.03651899, 0.04154145, 0.046561, 0.05816595, 0.06978114, 0.09665048, 0.1235223, 0.1855791, 0.247323, 0.3903202, 0.5329976, 0.861666, 1.189525" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.02164357, 0.02255927, 0.02346405, 0.02552835, 0.02755364, 0.03213715, 0.03663183, 0.04681054, 0.05688808, 0.08027039, 0.1040013, 0.1599163, 0.216655", \
                        "0.02165537, 0.02256738, 0.02347076, 0.02553797, 0.02756441, 0.03216175, 0.03670234, 0.04686903, 0.05694642, 0.08031816, 0.1040477, 0.1599541, 0.2166872", \
                        "0.02166195, 0.02258047, 0.0234852, 0.02554781, 0.02757809, 0.0321655, 0.03666531, 0.04685621, 0.05693612, 0.08039967, 0.1041021, 0.1599998, 0.2167281", \
                        "0.02167969, 0.0225936, 0.0234989, 0.02556113, 0.02758764, 0.03217787, 0.03667307, 0.04686449, 0.0569548, 0.08035662, 0.1041733, 0.1600567, 0.2167742", \
                        "0.02181616, 0.02273332, 0.02363407, 0.02568365, 0.02770244, 0.03227064, 0.03674597, 0.04690414, 0.05698917, 0.08037219, 0.1041299, 0.1601026, 0.2170156", \
                        "0.02656566, 0.02740212, 0.02823034, 0.03010828, 0.03195693, 0.03617978, 0.04038435, 0.0499452, 0.0595519, 0.08212385, 0.1053084, 0.1605776, 0.2170817", \
                        "0.03736625, 0.03829136, 0.03918595, 0.04116734, 0.04305241, 0.04716129, 0.05107777, 0.05990291, 0.06875767, 0.08985219, 0.1118807, 0.1653169, 0.2205552", \
                        "0.04620649, 0.04724207, 0.04824241, 0.05044125, 0.05251276, 0.05693801, 0.0610329, 0.06982975, 0.07829236, 0.09809091, 0.1187949, 0.1698555, 0.2237911", \
                        "0.0529851, 0.05409566, 0.05517748, 0.0575544, 0.05978203, 0.06451243, 0.0688446, 0.07795581, 0.08642285, 0.1055986, 0.1253973, 0.1745128, 0.2270462" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002588745, 0.002588933, 0.002589116, 0.002589434, 0.002589723, 0.00259021, 0.002590541, 0.00259101, 0.002591278, 0.002591604, 0.002591767, 0.002591948, 0.002592031", \
                        "0.002666627, 0.00266648, 0.002666339, 0.002665991, 0.00266563, 0.00266479, 0.002659394, 0.002659546, 0.002659637, 0.002659752, 0.002659811, 0.002659878, 0.00265991", \
                        "0.002695526, 0.00269545, 0.002695668, 0.002695128, 0.002694908, 0.002694373, 0.002693836, 0.002692557, 0.002691243, 0.00268626, 0.002686292, 0.002686328, 0.002686346", \
                        "0.002709669, 0.002709599, 0.002709529, 0.002709369, 0.00270921, 0.002708814, 0.002708428, 0.00271054, 0.002706567, 0.002705724, 0.002699358, 0.002699382, 0.002699393", \
                        "0.00273331, 0.002733271, 0.002733605, 0.00273316, 0.002733082, 0.002732898, 0.002732733, 0.002732302, 0.002731883, 0.002730905, 0.002729908, 0.002727527, 0.002721291", \
                        "0.002746093, 0.002746077, 0.002746064, 0.002746022, 0.002745986, 0.002745909, 0.002745828, 0.002745644, 0.00274547, 0.002745047, 0.002744622, 0.002743585, 0.002742521", \
                        "0.002752874, 0.002752864, 0.002752857, 0.002752839, 0.002752819, 0.002752785, 0.002752747, 0.002752672, 0.002752594, 0.002752415, 0.002752238, 0.002751798, 0.002751348", \
                        "0.002755756, 0.002755752, 0.002755749, 0.002755735, 0.002755724, 0.002755698, 0.002755675, 0.002755627, 0.002755583, 0.002755483, 0.002755375, 0.002755117, 0.002754844", \
                        "0.002757141, 0.002757135, 0.002757133, 0.002757121, 0.002757113, 0.002757097, 0.002757079, 0.002757045, 0.002757014, 0.00275694, 0.002756866, 0.002756689, 0.002756495" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002173675, 0.00217391, 0.002174143, 0.002174661, 0.002175147, 0.002176133, 0.002176948, 0.002178338, 0.002179282, 0.00218056, 0.002181267, 0.002182103, 0.002182514", \
                        "0.002230535, 0.00223042, 0.00223032, 0.002234843, 0.002230007, 0.002229843, 0.002229798, 0.002229887, 0.00223006, 0.002230455, 0.002230756, 0.002231194, 0.002231437", \
                        "0.002276891, 0.002276717, 0.002276556, 0.002276228, 0.002275952, 0.002275456, 0.0022751, 0.002274601, 0.002274347, 0.002274124, 0.002274078, 0.002274115, 0.002274176", \
                        "0.002315513, 0.002315337, 0.002314872, 0.002313951, 0.002313909, 0.002312527, 0.00231209, 0.00231139, 0.002310952, 0.002310416, 0.002310168, 0.002309946, 0.002309876", \
                        "0.00243571, 0.002435008, 0.002435439, 0.002434521, 0.002434205, 0.002433652, 0.002436343, 0.002430992, 0.002430585, 0.00242738, 0.002427424, 0.002426836, 0.002426535", \
                        "0.002587407, 0.002587255, 0.002587071, 0.00258555, 0.002585323, 0.002584983, 0.002584625, 0.00258374, 0.002583118, 0.002581624, 0.002579948, 0.002581594, 0.002580859", \
                        "0.002828275, 0.002828145, 0.002828016, 0.00282773, 0.002827455, 0.002826857, 0.00282544, 0.002824745, 0.002824313, 0.002823215, 0.002822342, 0.002820799, 0.00281917", \
                        "0.00303784, 0.003038047, 0.003038293, 0.003038756, 0.003039347, 0.003039118, 0.003039008, 0.003036644, 0.003036796, 0.00303606, 0.003035611, 0.003033823, 0.00303217", \
                        "0.003201777, 0.003204001, 0.003205926, 0.003209439, 0.00321201, 0.003215893, 0.003217947, 0.0032203, 0.003215433, 0.003215336, 0.003214385, 0.003212305, 0.003210969" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002334803, 0.002334882, 0.002334946, 0.002335119, 0.002335231, 0.00233544, 0.00233559, 0.002335824, 0.002336003, 0.002336233, 0.002336353, 0.00233649, 0.002336555", \
                        "0.002360297, 0.002360156, 0.002360043, 0.002359869, 0.002359778, 0.002359726, 0.002361139, 0.002360904, 0.00236079, 0.00236068, 0.002360637, 0.002360595, 0.00236058", \
                        "0.002412487, 0.00241197, 0.002411568, 0.002410803, 0.002410229, 0.002409342, 0.00240882, 0.002408297, 0.002408178, 0.002409136, 0.002408846, 0.002408535, 0.002408394", \
                        "0.002469652, 0.002468944, 0.00246832, 0.002467122, 0.002466178, 0.002464651, 0.002463685, 0.002462443, 0.002461868, 0.002461537, 0.002462538, 0.002461974, 0.002461714", \
                        "0.002712681, 0.002712119, 0.002711573, 0.002710406, 0.002709372, 0.002707441, 0.002706002, 0.002703845, 0.002702568, 0.002700959, 0.002700224, 0.002699725, 0.002700809", \
                        "0.003029267, 0.003029112, 0.003029736, 0.003034486, 0.003043727, 0.003074827, 0.003098952, 0.003123487, 0.003137057, 0.003153825, 0.003162339, 0.003171623, 0.003175716", \
                        "0.003321593, 0.003321577, 0.003321558, 0.003321511, 0.003321455, 0.003321281, 0.003321029, 0.003320012, 0.00331802, 0.003307727, 0.003292679, 0.003283664, 0.003304299", \
                        "0.00332481, 0.003324811, 0.003324813, 0.003324817, 0.003324821, 0.003324829, 0.003324836, 0.003324849, 0.003324858, 0.003324859, 0.003324728, 0.003322119, 0.003314891", \
                        "0.003324967, 0.003324969, 0.00332497, 0.003324973, 0.003324976, 0.003324981, 0.003324986, 0.003324997, 0.003325006, 0.003325026, 0.003325045, 0.00332504, 0.003324565" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002930711, 0.002929234, 0.002927856, 0.002925012, 0.00292257, 0.002918103, 0.002914782, 0.002909615, 0.002906437, 0.002902408, 0.002900319, 0.002897973, 0.002896869", \
                        "0.003485895, 0.003484244, 0.003482743, 0.003480129, 0.003477301, 0.003473041, 0.003470044, 0.003465644, 0.003463023, 0.00345977, 0.003458188, 0.003456205, 0.003455177", \
                        "0.003751958, 0.003752578, 0.003753118, 0.00375412, 0.003754906, 0.003756175, 0.003756993, 0.003758056, 0.00375858, 0.003759073, 0.003759225, 0.003759287, 0.003759273", \
                        "0.003734207, 0.003734427, 0.003735735, 0.003736753, 0.003736574, 0.003738415, 0.003739376, 0.003740772, 0.003741588, 0.003742562, 0.003743021, 0.003743468, 0.003743641", \
                        "0.003631143, 0.003632121, 0.003631983, 0.003633326, 0.003633919, 0.003634784, 0.003636525, 0.003637086, 0.003637035, 0.00363745, 0.003636193, 0.003637062, 0.003637534", \
                        "0.003491938, 0.003491611, 0.003491312, 0.003490567, 0.003490185, 0.003490491, 0.003491701, 0.003492897, 0.003493375, 0.00349423, 0.003494991, 0.003496288, 0.003489465", \
                        "0.003255437, 0.003255513, 0.003255585, 0.00325574, 0.003255874, 0.003256091, 0.003256332, 0.003256133, 0.003255929, 0.003257133, 0.003257771, 0.003258473, 0.003259162", \
                        "0.003046721, 0.003046485, 0.003046207, 0.003045664, 0.003045319, 0.003045052, 0.003044982, 0.003046194, 0.003045788, 0.003045767, 0.00304584, 0.003047402, 0.003048516", \
                        "0.002883176, 0.002880927, 0.00287898, 0.002875417, 0.002872791, 0.002868784, 0.002866605, 0.002863946, 0.002867851, 0.002867608, 0.00286812, 0.002869683, 0.002870763" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08343474, 0.09025602, 0.09707573, 0.1128227, 0.1285629, 0.1649041, 0.2012301, 0.2851183, 0.3689868, 0.5627062, 0.7564101, 1.203875, 1.651333", \
                        "0.08346411, 0.09028899, 0.09711044, 0.1128534, 0.1285943, 0.1649379, 0.2012627, 0.2851506, 0.369018, 0.5627372, 0.7564404, 1.203905, 1.651363", \
                        "0.08352423, 0.09034511, 0.09716142, 0.1128977, 0.128637, 0.1649765, 0.201304, 0.285187, 0.3690554, 0.5627722, 0.7564773, 1.203941, 1.651398", \
                        "0.08352739, 0.0903533, 0.09718174, 0.1129267, 0.1286833, 0.165029, 0.2013456, 0.2852237, 0.3690959, 0.5628112, 0.7565147, 1.203977, 1.651434", \
                        "0.08384044, 0.09066268, 0.09746124, 0.1131583, 0.1288674, 0.1651298, 0.2012623, 0.2852947, 0.3691884, 0.562958, 0.7566971, 1.204139, 1.651603", \
                        "0.08394806, 0.09079769, 0.09762325, 0.1135129, 0.1292165, 0.1656452, 0.2018971, 0.2856971, 0.3694622, 0.5630473, 0.7567662, 1.204329, 1.651942", \
                        "0.08433272, 0.09113173, 0.09793097, 0.1136501, 0.1294098, 0.1657655, 0.2021874, 0.2861349, 0.3699759, 0.5636845, 0.7572759, 1.20467, 1.652063", \
                        "0.08546443, 0.09209185, 0.09875795, 0.1143006, 0.1299177, 0.1661547, 0.2024475, 0.286555, 0.3703213, 0.56404, 0.7577302, 1.20511, 1.652528", \
                        "0.08764229, 0.09397495, 0.1003943, 0.1154862, 0.1308518, 0.1667741, 0.202933, 0.2867088, 0.3708379, 0.5643323, 0.7580106, 1.205332, 1.652808" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07838548, 0.07944722, 0.08048383, 0.08279734, 0.08501802, 0.08988188, 0.09447291, 0.1044022, 0.1137334, 0.1340871, 0.1536071, 0.1975638, 0.2410325", \
                        "0.08279187, 0.08385128, 0.08488543, 0.08719425, 0.08941012, 0.09426318, 0.09884385, 0.1087224, 0.1180552, 0.1384127, 0.1579351, 0.2018943, 0.2453638", \
                        "0.08923418, 0.09029394, 0.09132773, 0.09363607, 0.09585199, 0.1007044, 0.1052848, 0.1151915, 0.1245013, 0.1447745, 0.1642999, 0.208261, 0.2517317", \
                        "0.09606271, 0.09712199, 0.09815615, 0.100464, 0.1026796, 0.1075323, 0.1121128, 0.1220191, 0.1313287, 0.151637, 0.1710536, 0.2150167, 0.258488", \
                        "0.1284289, 0.1294922, 0.1305294, 0.1328437, 0.1350641, 0.1399244, 0.1445102, 0.1544232, 0.1637383, 0.1840557, 0.2035409, 0.2474229, 0.2906975", \
                        "0.189594, 0.1908002, 0.1919662, 0.1945407, 0.1969749, 0.2022204, 0.2070932, 0.2174804, 0.2271236, 0.2479246, 0.2676551, 0.3117488, 0.3551903", \
                        "0.2915571, 0.2930807, 0.2945465, 0.2977479, 0.3007341, 0.3070234, 0.3127025, 0.3243927, 0.3349046, 0.3569648, 0.3774704, 0.4225051, 0.4663706", \
                        "0.3872681, 0.3890492, 0.390761, 0.3944813, 0.3979443, 0.4051865, 0.4116629, 0.4247555, 0.436252, 0.4597263, 0.4810612, 0.5270652, 0.5713098", \
                        "0.4743258, 0.4762968, 0.4781874, 0.4823063, 0.4861288, 0.4941046, 0.5012082, 0.5154659, 0.527832, 0.552625, 0.5747458, 0.6217034, 0.6663664" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07799504, 0.0829606, 0.08792439, 0.09938729, 0.1108453, 0.1373037, 0.1637536, 0.224842, 0.2859199, 0.4270048, 0.5680825, 0.8939834, 1.219882", \
                        "0.08428335, 0.08924724, 0.09421249, 0.1056749, 0.1171325, 0.1435903, 0.1700395, 0.2311279, 0.2922058, 0.4332903, 0.5743681, 0.9002688, 1.226167", \
                        "0.09113955, 0.09610441, 0.1010687, 0.1125271, 0.1239872, 0.1504425, 0.1768924, 0.23798, 0.299057, 0.440141, 0.5812186, 0.9071191, 1.233017", \
                        "0.09759425, 0.1025551, 0.1075152, 0.1189675, 0.1304186, 0.1568639, 0.1833129, 0.2444007, 0.3054776, 0.4465609, 0.5876375, 0.9135377, 1.239436", \
                        "0.1253552, 0.1303295, 0.1352872, 0.1467543, 0.1582121, 0.1846628, 0.2112413, 0.2721623, 0.3332082, 0.4742158, 0.6152398, 0.9411417, 1.26704", \
                        "0.1808613, 0.1867951, 0.1926905, 0.2058555, 0.2185069, 0.2462396, 0.2728167, 0.3340327, 0.3951577, 0.5362531, 0.6772915, 1.003052, 1.328774", \
                        "0.2758993, 0.2847046, 0.2931816, 0.3115382, 0.3288982, 0.3658007, 0.3995904, 0.4705306, 0.5354951, 0.677572, 0.8189554, 1.145073, 1.47096", \
                        "0.3570874, 0.3689792, 0.3803516, 0.4049962, 0.4275297, 0.4750124, 0.5174163, 0.6035231, 0.6798805, 0.8370938, 0.9808221, 1.307864, 1.634132", \
                        "0.4215191, 0.4362425, 0.4503028, 0.4806672, 0.5082193, 0.5659505, 0.6167692, 0.7180978, 0.8058411, 0.9819259, 1.138264, 1.469776, 1.796702" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01824005, 0.01927872, 0.02029871, 0.02260401, 0.02484898, 0.02987064, 0.03472042, 0.04552271, 0.0560437, 0.08003827, 0.1040596, 0.1601522, 0.2168607", \
                        "0.01822675, 0.01926235, 0.02028973, 0.02259658, 0.0248535, 0.02987816, 0.03473595, 0.04558097, 0.05608941, 0.08008575, 0.104103, 0.1601894, 0.2168927", \
                        "0.01822957, 0.01926559, 0.0202879, 0.02259643, 0.02485359, 0.02987712, 0.03473307, 0.04555072, 0.05609421, 0.08015158, 0.1041553, 0.1602346, 0.2169335", \
                        "0.01822963, 0.01926555, 0.0202895, 0.02259774, 0.0248505, 0.02988195, 0.03473302, 0.04554745, 0.056097, 0.08012662, 0.1042225, 0.1602907, 0.2169788", \
                        "0.01832623, 0.01935297, 0.02037068, 0.0226745, 0.02491584, 0.02993362, 0.03477808, 0.04557728, 0.05611174, 0.08013411, 0.1041894, 0.1603258, 0.2172331", \
                        "0.02113008, 0.02211686, 0.02309, 0.02528909, 0.02743347, 0.03225374, 0.03693263, 0.04745983, 0.05777744, 0.08141055, 0.1051819, 0.1608843, 0.2173748", \
                        "0.02730255, 0.02830808, 0.02928589, 0.03148011, 0.03359678, 0.0382736, 0.04275963, 0.05279563, 0.06263956, 0.08542313, 0.1085512, 0.1633335, 0.2192343", \
                        "0.03258086, 0.0336304, 0.03465049, 0.03694916, 0.039129, 0.04393105, 0.04846317, 0.05841013, 0.06801787, 0.09004322, 0.1123997, 0.1658077, 0.2208951", \
                        "0.03669101, 0.03779065, 0.0388616, 0.04124163, 0.04351272, 0.04843868, 0.053089, 0.06312211, 0.07268031, 0.09430626, 0.1161628, 0.1684027, 0.2226942" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003214678, 0.003214678, 0.003214678, 0.003214678, 0.003214678, 0.003214679, 0.003214679, 0.003214679, 0.003214679, 0.00321468, 0.00321468, 0.00321468, 0.00321468", \
                        "0.003310199, 0.003311213, 0.003309608, 0.003308938, 0.00330827, 0.003312571, 0.00330539, 0.003298836, 0.003298837, 0.003298837, 0.003298837, 0.003298837, 0.003298837", \
                        "0.003343668, 0.003343513, 0.003343316, 0.003342909, 0.003342518, 0.003341643, 0.003340769, 0.00333885, 0.003336951, 0.003330125, 0.003330125, 0.003330125, 0.003330125", \
                        "0.003360019, 0.003359896, 0.003359765, 0.003359457, 0.00335917, 0.003358538, 0.003357934, 0.003356555, 0.003355218, 0.003352143, 0.00334546, 0.00334546, 0.00334546", \
                        "0.003387423, 0.003387367, 0.00338731, 0.003387183, 0.003387065, 0.003386792, 0.003386535, 0.003385911, 0.003385325, 0.003383983, 0.003382643, 0.003379471, 0.003371213", \
                        "0.003407654, 0.003405992, 0.003405943, 0.003403084, 0.003403029, 0.003402915, 0.003402797, 0.003402548, 0.003402296, 0.003401715, 0.003401132, 0.003399757, 0.003398356", \
                        "0.003427663, 0.003427594, 0.003427529, 0.00342636, 0.003426311, 0.003426188, 0.00342618, 0.003414288, 0.003414182, 0.003413938, 0.003413689, 0.003413101, 0.003412493", \
                        "0.003442753, 0.003442705, 0.00344266, 0.003442557, 0.003441544, 0.003441473, 0.003441401, 0.003441235, 0.003422817, 0.003422673, 0.00342253, 0.003422176, 0.003421804", \
                        "0.003453915, 0.003453768, 0.003453731, 0.003453648, 0.003452632, 0.00345258, 0.003452529, 0.003452407, 0.003452285, 0.003430609, 0.003430506, 0.003430252, 0.003429988" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.00342788, 0.00342788, 0.00342788, 0.00342788, 0.00342788, 0.00342788, 0.00342788, 0.003427879, 0.003427879, 0.003427879, 0.003427879, 0.003427879, 0.003427879", \
                        "0.00357561, 0.00357564, 0.003575667, 0.003575739, 0.003575813, 0.003575961, 0.003576123, 0.003576758, 0.003576758, 0.003576758, 0.003576757, 0.003576757, 0.003576757", \
                        "0.003717486, 0.003717495, 0.003717507, 0.00371753, 0.003717553, 0.003717596, 0.003717681, 0.003717807, 0.003717989, 0.003718455, 0.003718455, 0.003718455, 0.003718455", \
                        "0.003833882, 0.003833888, 0.003833893, 0.003833906, 0.003833919, 0.00383395, 0.00383398, 0.003834059, 0.003834136, 0.003834344, 0.003834835, 0.003834835, 0.003834835", \
                        "0.004153532, 0.00415353, 0.004153528, 0.004153523, 0.004153519, 0.004153508, 0.004153498, 0.004153472, 0.004153444, 0.00415338, 0.00415331, 0.004153115, 0.004152228", \
                        "0.004571651, 0.004557527, 0.004546366, 0.004540079, 0.004538509, 0.004537945, 0.004542108, 0.004558813, 0.004564902, 0.004567684, 0.004568719, 0.004569592, 0.004569751", \
                        "0.004757856, 0.004756282, 0.004754182, 0.004746995, 0.004736401, 0.004701134, 0.004660966, 0.004664579, 0.004664376, 0.004662888, 0.004659624, 0.004654567, 0.004660113", \
                        "0.004751077, 0.004751054, 0.00475101, 0.004750778, 0.004750262, 0.004746446, 0.004737041, 0.004691816, 0.004661551, 0.00466156, 0.004661555, 0.004661141, 0.004659545", \
                        "0.004742342, 0.004742344, 0.004742345, 0.004742344, 0.004742396, 0.004742116, 0.004740934, 0.004729245, 0.004700006, 0.004655909, 0.004655918, 0.004655934, 0.004655861" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08340834, 0.09022241, 0.09703585, 0.1127835, 0.1285353, 0.1648955, 0.2012254, 0.2851169, 0.3689862, 0.5627062, 0.7564101, 1.203875, 1.651333", \
                        "0.08344228, 0.09024971, 0.09707359, 0.1128206, 0.1285759, 0.1649301, 0.2012563, 0.2851476, 0.369017, 0.5627363, 0.7564406, 1.203906, 1.651363", \
                        "0.08349628, 0.09030022, 0.09711273, 0.1128708, 0.1286228, 0.1649726, 0.2012943, 0.2851875, 0.3690562, 0.5627732, 0.7564753, 1.203941, 1.651398", \
                        "0.08353815, 0.09034958, 0.09715296, 0.1128919, 0.1286621, 0.1650005, 0.2013481, 0.2852275, 0.3690883, 0.5628085, 0.7565118, 1.203978, 1.651433", \
                        "0.0858412, 0.09230169, 0.09879248, 0.1138986, 0.1291755, 0.1650825, 0.2012683, 0.2852865, 0.3691877, 0.562953, 0.7566792, 1.204144, 1.651603", \
                        "0.1033452, 0.1090494, 0.1146697, 0.1278963, 0.1414663, 0.1740689, 0.2076142, 0.2875422, 0.3695746, 0.5630048, 0.7567671, 1.204343, 1.651934", \
                        "0.1503945, 0.1566768, 0.1628472, 0.176933, 0.1904996, 0.22117, 0.2510768, 0.3201029, 0.3935456, 0.5728499, 0.7597172, 1.204465, 1.651994", \
                        "0.2018763, 0.2088137, 0.2156837, 0.230999, 0.2460014, 0.2785762, 0.3097197, 0.3793627, 0.4472185, 0.6101137, 0.78484, 1.210645, 1.65222", \
                        "0.2504486, 0.2581367, 0.2656647, 0.2824332, 0.2987536, 0.3335483, 0.3665783, 0.4387281, 0.5080945, 0.6641392, 0.8272128, 1.233622, 1.661583" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
