/* elt_ebufn_split_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_ebufn_split_tt") {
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
            capacitance : 0.003309225;
            fall_capacitance : 0.003309225;
            rise_capacitance : 0.003309147;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=1, fall A=0 (Z held at 1 by a DC source; largest of 2, spread 0.45% rise, 0.00% fall); creep to 50 ns +0.000% rise, +0.000% fall */
            capacitance : 0.004312442;
            fall_capacitance : 0.004312336;
            rise_capacitance : 0.004312442;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=0 TE_B=1, fall A=0 TE_B=1 (Z driven with the driver off; largest of 2, spread 49.47% rise, 55.98% fall); creep to 50 ns +3.173% rise, +0.002% fall */
            capacitance : 0.004146744;
            fall_capacitance : 0.004146744;
            rise_capacitance : 0.003747607;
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
                        "0.08944366, 0.09079815, 0.09209786, 0.09492378, 0.09755928, 0.1031396, 0.1082429, 0.1189817, 0.1288907, 0.1503235, 0.170874, 0.2173814, 0.2635802", \
                        "0.09347576, 0.0948213, 0.09611166, 0.09892129, 0.1015392, 0.1070893, 0.1121767, 0.1229128, 0.1328224, 0.154257, 0.1748087, 0.2213164, 0.2675148", \
                        "0.09964838, 0.1009912, 0.1022787, 0.1050822, 0.1076999, 0.1132414, 0.11837, 0.1290808, 0.1389669, 0.160328, 0.1808821, 0.2273893, 0.2735875", \
                        "0.1062736, 0.1076146, 0.1089011, 0.1117023, 0.1143173, 0.1198612, 0.1249882, 0.135699, 0.1455852, 0.1668745, 0.187429, 0.233939, 0.2801358", \
                        "0.1382804, 0.1396205, 0.1409068, 0.1437128, 0.1463323, 0.1518916, 0.1570319, 0.1677647, 0.1776649, 0.1990707, 0.2195917, 0.2660225, 0.3120495", \
                        "0.2062794, 0.2077867, 0.2092277, 0.2123402, 0.2152161, 0.2212328, 0.2266611, 0.2379047, 0.2481981, 0.269889, 0.2904934, 0.3369319, 0.3830101", \
                        "0.3206318, 0.3225736, 0.3244252, 0.3284033, 0.3320441, 0.3395248, 0.3460862, 0.3592412, 0.3706515, 0.3940391, 0.4155299, 0.4627929, 0.5091789", \
                        "0.4251082, 0.4273801, 0.4295398, 0.4341928, 0.4384563, 0.447186, 0.4548201, 0.469789, 0.4825143, 0.5078486, 0.5302755, 0.5783512, 0.6248259", \
                        "0.5177429, 0.5202456, 0.522633, 0.5277759, 0.5324812, 0.5421429, 0.5505637, 0.5670637, 0.5809806, 0.6080944, 0.6314834, 0.6805057, 0.7272131" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09323112, 0.09893525, 0.1045595, 0.1173039, 0.1297762, 0.1578985, 0.1854353, 0.2479738, 0.3098221, 0.4517573, 0.5932169, 0.9194971, 1.245555", \
                        "0.0955437, 0.10122, 0.1068313, 0.1196112, 0.1321643, 0.160569, 0.1883996, 0.2514807, 0.3137018, 0.4561329, 0.597844, 0.9243872, 1.250558", \
                        "0.09803039, 0.1036507, 0.1092333, 0.1219344, 0.1344627, 0.1629924, 0.1909888, 0.2544419, 0.3169486, 0.4598068, 0.6017593, 0.9285728, 1.254865", \
                        "0.1000964, 0.1056786, 0.1112189, 0.1238948, 0.1364105, 0.1648044, 0.1929409, 0.2565536, 0.3192309, 0.4623903, 0.6045404, 0.9315974, 1.258006", \
                        "0.1063687, 0.1118165, 0.117234, 0.129673, 0.1420222, 0.1702585, 0.1983583, 0.2618919, 0.3248347, 0.4685256, 0.6111577, 0.9390402, 1.265899", \
                        "0.1107382, 0.1160572, 0.1213621, 0.133566, 0.1457186, 0.1736162, 0.2013162, 0.2647614, 0.3276386, 0.4716319, 0.614548, 0.9429372, 1.269797", \
                        "0.1020653, 0.1072355, 0.1124013, 0.1243171, 0.1362084, 0.1635973, 0.1909017, 0.2537154, 0.3162396, 0.4600554, 0.6031699, 0.9318941, 1.25959", \
                        "0.07833064, 0.0834147, 0.08849689, 0.1002336, 0.1119666, 0.1390544, 0.1661087, 0.2284739, 0.2906735, 0.4339321, 0.5767895, 0.9057338, 1.233622", \
                        "0.04714616, 0.05219709, 0.05723388, 0.06886082, 0.08049021, 0.1073729, 0.1342602, 0.1963339, 0.2583252, 0.4012077, 0.543719, 0.8724622, 1.200405" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.02153757, 0.02253383, 0.02351386, 0.0257369, 0.0279145, 0.03282679, 0.0376196, 0.04846651, 0.05920408, 0.08413763, 0.1094711, 0.1691792, 0.2297525", \
                        "0.02154724, 0.02254505, 0.02352806, 0.02576421, 0.02795514, 0.03288785, 0.03768687, 0.04852394, 0.05926646, 0.08418578, 0.109514, 0.1692156, 0.2297854", \
                        "0.0215525, 0.02255228, 0.0235373, 0.02576696, 0.0279538, 0.03289901, 0.03764943, 0.04851329, 0.05925911, 0.08424833, 0.1095722, 0.1692587, 0.2298219", \
                        "0.0215682, 0.02256894, 0.02354984, 0.02578109, 0.02797463, 0.03289742, 0.03766146, 0.04851001, 0.05925861, 0.08433319, 0.1096199, 0.1693, 0.2298612", \
                        "0.02170144, 0.02269171, 0.02367517, 0.02589337, 0.0280767, 0.03298538, 0.03771329, 0.04855425, 0.05928703, 0.08425766, 0.1096161, 0.1693729, 0.2301001", \
                        "0.02579904, 0.02672497, 0.02764057, 0.02969439, 0.03173474, 0.03634035, 0.04088913, 0.05122585, 0.06141141, 0.0856391, 0.1105074, 0.1697345, 0.2301144", \
                        "0.03572219, 0.03675246, 0.03773787, 0.03992898, 0.04199044, 0.04649001, 0.05079248, 0.06035008, 0.06998027, 0.09278324, 0.1164835, 0.1738778, 0.2330497", \
                        "0.04385963, 0.04502392, 0.04614457, 0.04856185, 0.0508496, 0.05568624, 0.0601596, 0.06973868, 0.07895106, 0.100428, 0.1228874, 0.1779307, 0.2359337", \
                        "0.05008869, 0.05135542, 0.0525582, 0.05520706, 0.05765102, 0.06284798, 0.06755283, 0.07748002, 0.08670536, 0.1074553, 0.1290435, 0.1822236, 0.2388054" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002992382, 0.002992506, 0.002992617, 0.00299285, 0.002993041, 0.002993359, 0.002993573, 0.002993873, 0.002994043, 0.002994249, 0.002994352, 0.002994465, 0.002994518", \
                        "0.003053276, 0.003052768, 0.003052246, 0.003051025, 0.003049778, 0.003046745, 0.003045732, 0.00304583, 0.003045889, 0.003045963, 0.003046001, 0.003046044, 0.003046064", \
                        "0.003076796, 0.003076474, 0.003076153, 0.003075398, 0.003076746, 0.003072936, 0.003075241, 0.003073589, 0.003071945, 0.00306639, 0.00306641, 0.003066433, 0.003066444", \
                        "0.003088242, 0.003088004, 0.003087766, 0.00308723, 0.003086688, 0.003085456, 0.003087111, 0.003085921, 0.003084723, 0.003076481, 0.003076494, 0.003076509, 0.003076516", \
                        "0.003107274, 0.003107168, 0.003107062, 0.003106823, 0.003106582, 0.003106042, 0.003106763, 0.003106237, 0.003105714, 0.003104484, 0.003103228, 0.003100265, 0.003093464", \
                        "0.003117582, 0.003117535, 0.003117489, 0.003117386, 0.003117283, 0.00311705, 0.003117524, 0.003116267, 0.003116916, 0.003116391, 0.003115852, 0.003114562, 0.003113242", \
                        "0.00312322, 0.0031232, 0.00312318, 0.003123136, 0.003123179, 0.003122994, 0.003122895, 0.003123032, 0.003122939, 0.003123166, 0.003122492, 0.003121946, 0.003121374", \
                        "0.0031257, 0.003125685, 0.00312567, 0.003125643, 0.003125616, 0.003125557, 0.003125498, 0.003125363, 0.003125229, 0.0031254, 0.003125871, 0.003124946, 0.003124607", \
                        "0.003126877, 0.003126865, 0.003126852, 0.003126832, 0.003126813, 0.003126772, 0.003126731, 0.003126638, 0.003126546, 0.00312667, 0.003126579, 0.003126355, 0.003126116" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002638207, 0.002638415, 0.002638616, 0.002639058, 0.002639465, 0.002640266, 0.002640908, 0.002641956, 0.002642645, 0.002643579, 0.002644092, 0.002644692, 0.002644985", \
                        "0.00268235, 0.002681571, 0.002681505, 0.002687371, 0.002681317, 0.002681245, 0.002681252, 0.002681388, 0.002681561, 0.002681909, 0.002682157, 0.002682491, 0.002682674", \
                        "0.002720287, 0.002719324, 0.002718423, 0.002716352, 0.002714351, 0.002713968, 0.002713714, 0.002713374, 0.002713212, 0.002713092, 0.002713084, 0.002713142, 0.002713199", \
                        "0.002748527, 0.002747779, 0.002751758, 0.002745445, 0.002743804, 0.002740426, 0.002739789, 0.002739265, 0.002738948, 0.002738571, 0.002738404, 0.00273826, 0.002738216", \
                        "0.002834876, 0.002832996, 0.002832583, 0.002831731, 0.002831337, 0.002829798, 0.002832091, 0.002825449, 0.002824996, 0.00282111, 0.002820233, 0.002819797, 0.002819577", \
                        "0.002930509, 0.002930343, 0.002930172, 0.002929787, 0.002929413, 0.002928568, 0.002927697, 0.0029262, 0.002925425, 0.002923839, 0.002922548, 0.002924756, 0.002922158", \
                        "0.003085903, 0.003085818, 0.003085734, 0.003085535, 0.003085341, 0.003084882, 0.003084439, 0.003083436, 0.00308249, 0.003081361, 0.003080624, 0.003079018, 0.003077602", \
                        "0.003219082, 0.003219099, 0.003219106, 0.003219099, 0.003219067, 0.00321892, 0.003218728, 0.003218168, 0.003217569, 0.003216077, 0.003215466, 0.003214367, 0.003213082", \
                        "0.003330913, 0.003331579, 0.003332318, 0.003333154, 0.003333888, 0.003334944, 0.003335525, 0.003336245, 0.003335952, 0.003335273, 0.003334489, 0.003333887, 0.003331627" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002760648, 0.002760637, 0.00276063, 0.002760605, 0.002760587, 0.002760577, 0.00276058, 0.002760574, 0.002760596, 0.002760639, 0.002760664, 0.002760693, 0.002760707", \
                        "0.002770631, 0.002770617, 0.002770628, 0.002770699, 0.002770829, 0.002771495, 0.002771355, 0.002771148, 0.002771041, 0.002770925, 0.002770871, 0.002770813, 0.002770793", \
                        "0.002801305, 0.002801083, 0.002800915, 0.002800628, 0.002800434, 0.002800236, 0.002799315, 0.002799153, 0.002799254, 0.002800219, 0.002800046, 0.002799859, 0.002799773", \
                        "0.002836957, 0.002836624, 0.002836332, 0.002835785, 0.002835374, 0.002834792, 0.002833817, 0.002833256, 0.002833065, 0.002834476, 0.002834191, 0.002833879, 0.002833735", \
                        "0.002997365, 0.002997014, 0.002996685, 0.002996002, 0.002995421, 0.002994383, 0.002993406, 0.002992252, 0.002991596, 0.002990822, 0.002990547, 0.002990571, 0.002991755", \
                        "0.00324231, 0.003243312, 0.003245207, 0.003253005, 0.003264701, 0.003293077, 0.003306898, 0.003321688, 0.003330109, 0.003340105, 0.003345078, 0.003350365, 0.003352587", \
                        "0.003485547, 0.003485528, 0.003485508, 0.003485453, 0.003485386, 0.003485172, 0.003484858, 0.003483533, 0.003481036, 0.003469474, 0.00345601, 0.003458716, 0.00347635", \
                        "0.003488603, 0.003488606, 0.003488609, 0.003488615, 0.003488622, 0.003488634, 0.003488647, 0.003488673, 0.003488696, 0.003488615, 0.003488378, 0.003484903, 0.003477271", \
                        "0.003488571, 0.003488574, 0.003488577, 0.003488581, 0.003488586, 0.003488595, 0.003488604, 0.003488624, 0.003488644, 0.003488619, 0.003488637, 0.003488592, 0.003487886" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003182293, 0.003181232, 0.003180244, 0.003178213, 0.003176469, 0.003173318, 0.003171014, 0.003167527, 0.00316541, 0.003162732, 0.003161349, 0.0031598, 0.003159072", \
                        "0.003532418, 0.00353135, 0.003530174, 0.003527924, 0.003525834, 0.003522383, 0.003519981, 0.003516679, 0.003514973, 0.00351228, 0.003511005, 0.003509663, 0.003509033", \
                        "0.003836214, 0.003836251, 0.003836313, 0.003836125, 0.003835441, 0.003836408, 0.003836951, 0.003837614, 0.0038379, 0.003838113, 0.003838169, 0.003838156, 0.003838112", \
                        "0.003843377, 0.00384375, 0.003844021, 0.00384451, 0.003844934, 0.003846199, 0.003845976, 0.00384699, 0.003847567, 0.003848239, 0.003848548, 0.003848843, 0.003848952", \
                        "0.003771821, 0.003772245, 0.003772624, 0.003773252, 0.003773293, 0.00377369, 0.003775031, 0.003776146, 0.003775848, 0.003776515, 0.003775887, 0.003776468, 0.003776755", \
                        "0.00368258, 0.003682325, 0.003682054, 0.003681506, 0.003681134, 0.003681492, 0.003682642, 0.003683343, 0.003683842, 0.003684502, 0.003684621, 0.003685757, 0.003678845", \
                        "0.003530611, 0.003530643, 0.003530678, 0.003530752, 0.003530818, 0.003530907, 0.003530897, 0.003530643, 0.00353051, 0.003531421, 0.003531828, 0.003532347, 0.00353261", \
                        "0.003398087, 0.003398039, 0.003398001, 0.003397933, 0.003397904, 0.003397879, 0.003397888, 0.003397981, 0.003398038, 0.003398119, 0.0033983, 0.003399033, 0.003399651", \
                        "0.003286567, 0.00328588, 0.003285296, 0.003284233, 0.003283449, 0.00328228, 0.003281583, 0.003280802, 0.003280533, 0.003280363, 0.003280253, 0.0032803, 0.003282218" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.080545, 0.08736896, 0.09418893, 0.1099391, 0.1256795, 0.1620232, 0.1983503, 0.2822404, 0.3661092, 0.5598289, 0.753533, 1.200998, 1.648456", \
                        "0.08057156, 0.08740657, 0.09422568, 0.1099752, 0.1257156, 0.1620562, 0.198383, 0.2822724, 0.3661404, 0.5598593, 0.7535637, 1.201029, 1.648486", \
                        "0.08057661, 0.08740679, 0.09423648, 0.1100026, 0.1257617, 0.1620988, 0.1984203, 0.2823124, 0.366178, 0.5598973, 0.7535984, 1.201064, 1.648522", \
                        "0.08057629, 0.08740017, 0.09423359, 0.1100019, 0.1257537, 0.1621262, 0.1984691, 0.2823489, 0.3662173, 0.5599347, 0.7536375, 1.2011, 1.648557", \
                        "0.08082991, 0.08763844, 0.09444517, 0.1101742, 0.1258893, 0.1621923, 0.1983848, 0.2824174, 0.3662935, 0.560084, 0.7538222, 1.201273, 1.648717", \
                        "0.08094953, 0.08779023, 0.09462603, 0.1104086, 0.1261729, 0.1626152, 0.1989113, 0.2827696, 0.3665604, 0.560163, 0.7538838, 1.201449, 1.649065", \
                        "0.08135294, 0.08812697, 0.09491779, 0.1106306, 0.1263649, 0.1627208, 0.1990896, 0.28306, 0.3670339, 0.5607343, 0.7543338, 1.201764, 1.649138", \
                        "0.08270047, 0.08926103, 0.09587649, 0.1113059, 0.1268746, 0.1630596, 0.1993599, 0.2832524, 0.3671725, 0.5610463, 0.7547308, 1.202135, 1.649594", \
                        "0.08516281, 0.09140303, 0.0977328, 0.1126866, 0.1278983, 0.1636841, 0.1997931, 0.2835926, 0.3674425, 0.5612055, 0.7549887, 1.202469, 1.649926" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08317566, 0.08433518, 0.0854695, 0.08799677, 0.09041663, 0.09569471, 0.1006521, 0.1113117, 0.1212798, 0.1429501, 0.1637075, 0.2104772, 0.256777", \
                        "0.08752842, 0.0886858, 0.08981356, 0.09232798, 0.09473422, 0.09998253, 0.1049198, 0.1155814, 0.1255519, 0.1472265, 0.1679864, 0.2147592, 0.2610598", \
                        "0.09392174, 0.09507829, 0.09620642, 0.09871997, 0.1011262, 0.1064222, 0.1113666, 0.1219975, 0.1319414, 0.1535301, 0.1742938, 0.2210684, 0.26737", \
                        "0.1007059, 0.1018625, 0.1029904, 0.1055045, 0.1079102, 0.1131588, 0.1181507, 0.1287828, 0.1387255, 0.1602309, 0.180997, 0.2277725, 0.2740759", \
                        "0.1329876, 0.1341455, 0.1352747, 0.1377901, 0.1401982, 0.1454493, 0.1504444, 0.1610805, 0.171027, 0.1926519, 0.2133633, 0.2600414, 0.3060843", \
                        "0.195102, 0.1963571, 0.1975757, 0.2002688, 0.2028273, 0.2083541, 0.2135705, 0.2244697, 0.2346497, 0.2568013, 0.2777145, 0.3245704, 0.3708206", \
                        "0.2987399, 0.3002828, 0.3017726, 0.3050263, 0.3080759, 0.3145303, 0.3203968, 0.3326716, 0.3437097, 0.3669722, 0.3886613, 0.4364339, 0.4830851", \
                        "0.3951497, 0.396947, 0.3986777, 0.4024571, 0.4059783, 0.4133879, 0.4200382, 0.4336825, 0.4456834, 0.4703517, 0.4928799, 0.541637, 0.5886639", \
                        "0.4821447, 0.4841347, 0.4860518, 0.4902344, 0.494126, 0.5022815, 0.5095765, 0.5242962, 0.5372842, 0.5632786, 0.5866014, 0.6363282, 0.6837716" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07586361, 0.0808272, 0.08578971, 0.09725038, 0.1087069, 0.1351637, 0.1616126, 0.2226997, 0.2837769, 0.4248612, 0.5659385, 0.8918389, 1.217737", \
                        "0.08215217, 0.08711157, 0.09207505, 0.1035356, 0.114992, 0.1414477, 0.1678964, 0.2289836, 0.2900607, 0.4311445, 0.5722219, 0.8981222, 1.22402", \
                        "0.08905775, 0.09401284, 0.09896632, 0.1104075, 0.1218416, 0.1482983, 0.174747, 0.2358323, 0.2969083, 0.4379927, 0.5790692, 0.9049696, 1.230867", \
                        "0.09553006, 0.1004838, 0.1054388, 0.1168799, 0.1283133, 0.1547256, 0.1811668, 0.2422503, 0.3033248, 0.4444087, 0.5854856, 0.9113854, 1.237283", \
                        "0.1233115, 0.1282728, 0.1332318, 0.1446781, 0.1561226, 0.1825394, 0.2090858, 0.2700045, 0.3310482, 0.4720548, 0.6130806, 0.9389806, 1.264878", \
                        "0.1782725, 0.1843665, 0.1903109, 0.2035676, 0.2162867, 0.2441425, 0.27071, 0.3318737, 0.3929984, 0.5340957, 0.6751339, 1.000886, 1.326608", \
                        "0.2720891, 0.2810475, 0.2896536, 0.3084257, 0.3259604, 0.3631203, 0.3970783, 0.4682274, 0.5332899, 0.6754198, 0.8168036, 1.142916, 1.468804", \
                        "0.3519381, 0.3640446, 0.375618, 0.4006573, 0.4237494, 0.4716966, 0.5143717, 0.60085, 0.6774008, 0.8348449, 0.9786721, 1.305709, 1.631983", \
                        "0.4151204, 0.430132, 0.444452, 0.4753271, 0.5036378, 0.5619627, 0.6132118, 0.7150903, 0.803091, 0.9794451, 1.135992, 1.467625, 1.794545" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01895883, 0.02009983, 0.02122218, 0.02374152, 0.02616848, 0.03155397, 0.03670344, 0.04811171, 0.0591966, 0.08452426, 0.109973, 0.1696241, 0.2300557", \
                        "0.01896108, 0.02010626, 0.02123203, 0.02375516, 0.02618906, 0.03160133, 0.03675201, 0.04817025, 0.0592412, 0.08457173, 0.1100177, 0.1696602, 0.2300875", \
                        "0.01896351, 0.02010259, 0.0212344, 0.0237553, 0.02619662, 0.03156425, 0.03672149, 0.04813878, 0.05925175, 0.08462566, 0.1100688, 0.1697026, 0.2301254", \
                        "0.01896225, 0.02011004, 0.02123528, 0.02374965, 0.02619781, 0.03160494, 0.03671624, 0.0481527, 0.05924991, 0.0847129, 0.1101467, 0.1697626, 0.2301763", \
                        "0.01899236, 0.02014112, 0.0212621, 0.02378059, 0.02621924, 0.03160074, 0.03673471, 0.04816055, 0.05925358, 0.0846266, 0.1101101, 0.169827, 0.2303612", \
                        "0.02085523, 0.02196763, 0.02305316, 0.025517, 0.02789354, 0.033187, 0.03822362, 0.04959984, 0.06061384, 0.08561523, 0.1108876, 0.1702596, 0.2305479", \
                        "0.02609648, 0.0272303, 0.02833711, 0.03079559, 0.03316132, 0.03835673, 0.04332154, 0.05421655, 0.06487757, 0.08935761, 0.1140996, 0.1725797, 0.2322263", \
                        "0.03100692, 0.03220186, 0.03337204, 0.0359617, 0.03841777, 0.04375423, 0.04876038, 0.05958, 0.07002353, 0.09381868, 0.1178692, 0.1750483, 0.2339812", \
                        "0.03493167, 0.03618972, 0.03740176, 0.04010032, 0.0426653, 0.04817135, 0.05328281, 0.06430181, 0.07462235, 0.09801728, 0.121558, 0.177604, 0.2357391" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003622879, 0.003621824, 0.003621824, 0.003621824, 0.003621824, 0.003621825, 0.003621825, 0.003621825, 0.003621825, 0.003621825, 0.003621825, 0.003621825, 0.003621825", \
                        "0.003698267, 0.003697502, 0.003696733, 0.003694949, 0.003693143, 0.003689253, 0.003686899, 0.003686899, 0.003686899, 0.003686899, 0.003686899, 0.003686899, 0.003686899", \
                        "0.003725783, 0.003725313, 0.003724843, 0.003723784, 0.003722716, 0.003724086, 0.003723037, 0.003720712, 0.003718471, 0.003711242, 0.003711242, 0.003711242, 0.003711242", \
                        "0.003739141, 0.0037388, 0.003738458, 0.003737699, 0.003736936, 0.003735242, 0.003737162, 0.003735491, 0.003733868, 0.003723197, 0.003723197, 0.003723197, 0.003723197", \
                        "0.003761508, 0.003761365, 0.00376122, 0.003760889, 0.003760558, 0.003759827, 0.00376068, 0.003759955, 0.003759246, 0.003757628, 0.003756, 0.003752193, 0.003743497", \
                        "0.003781239, 0.003779632, 0.003774528, 0.003774391, 0.003774253, 0.00377394, 0.003774335, 0.003772895, 0.003772163, 0.003773017, 0.003772315, 0.003770653, 0.003768964", \
                        "0.003798303, 0.003798218, 0.003798134, 0.003797954, 0.003797774, 0.003797404, 0.003797033, 0.003784642, 0.003784512, 0.003784214, 0.003783911, 0.003783197, 0.003782468", \
                        "0.003812892, 0.003812831, 0.00381277, 0.003812642, 0.003812514, 0.003812263, 0.003812011, 0.003811504, 0.003792747, 0.00379257, 0.00379239, 0.003791964, 0.003791522", \
                        "0.003823696, 0.003823645, 0.003823595, 0.003823489, 0.003823383, 0.003823184, 0.003822983, 0.003822598, 0.003822211, 0.003800322, 0.003800195, 0.00379989, 0.003799572" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003865402, 0.003865275, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274", \
                        "0.003986088, 0.003986154, 0.003986211, 0.003986382, 0.003986573, 0.003986879, 0.003986876, 0.003986875, 0.003986875, 0.003986875, 0.003986875, 0.003986875, 0.003986874", \
                        "0.004093921, 0.004093945, 0.004093963, 0.00409402, 0.00409406, 0.004093996, 0.004094039, 0.004094146, 0.004094249, 0.004094558, 0.004094557, 0.004094557, 0.004094557", \
                        "0.004175551, 0.004175563, 0.004175575, 0.004175605, 0.004175631, 0.00417571, 0.004175627, 0.004175697, 0.004175767, 0.004176243, 0.004176242, 0.004176242, 0.004176242", \
                        "0.004407154, 0.004407155, 0.004407156, 0.004407157, 0.004407158, 0.004407156, 0.004407161, 0.004407161, 0.004407157, 0.004407142, 0.004407115, 0.004407025, 0.004406588", \
                        "0.004738376, 0.004723832, 0.004717313, 0.004716271, 0.004715974, 0.00471862, 0.004724741, 0.004734449, 0.004736153, 0.004737862, 0.004738394, 0.004738745, 0.004738656", \
                        "0.004922555, 0.00492118, 0.004919312, 0.004912768, 0.004902814, 0.004868527, 0.004828207, 0.004828742, 0.004828494, 0.004826894, 0.004824068, 0.004822082, 0.00482698", \
                        "0.004914844, 0.004914826, 0.004914792, 0.004914599, 0.004914115, 0.004910668, 0.0049018, 0.004857522, 0.004825344, 0.004825351, 0.004825337, 0.004824848, 0.004823385", \
                        "0.004905912, 0.004905914, 0.004905916, 0.004905915, 0.004905902, 0.004905674, 0.004904614, 0.004893499, 0.004864836, 0.004819512, 0.00481952, 0.004819529, 0.004819431" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08051679, 0.08732765, 0.094139, 0.1098757, 0.1256218, 0.1619991, 0.1983402, 0.2822367, 0.3661076, 0.5598286, 0.7535329, 1.200998, 1.648456", \
                        "0.08053583, 0.0873532, 0.09417038, 0.1099101, 0.1256638, 0.1620352, 0.1983722, 0.2822671, 0.366138, 0.5598591, 0.7535636, 1.201029, 1.648486", \
                        "0.08054003, 0.08735867, 0.09417974, 0.1099412, 0.1257123, 0.1620752, 0.1984142, 0.2823087, 0.3661782, 0.5598968, 0.7535994, 1.201064, 1.648521", \
                        "0.08056301, 0.08737245, 0.09418307, 0.1099343, 0.1257116, 0.1621219, 0.1984607, 0.282342, 0.3662147, 0.5599337, 0.7536369, 1.2011, 1.648557", \
                        "0.08302124, 0.08944841, 0.09591888, 0.1110067, 0.1262764, 0.1621825, 0.1983818, 0.2824166, 0.3663022, 0.560078, 0.7538226, 1.201273, 1.648721", \
                        "0.1008803, 0.1066012, 0.1121683, 0.1253118, 0.13887, 0.1713484, 0.2048664, 0.2847329, 0.3667589, 0.5601025, 0.7538833, 1.20148, 1.649034", \
                        "0.1477637, 0.1540798, 0.1602726, 0.1742506, 0.1879278, 0.2186175, 0.24859, 0.3176661, 0.3909361, 0.5701297, 0.7568816, 1.201588, 1.649147", \
                        "0.1989356, 0.2059919, 0.2129064, 0.2282927, 0.2431122, 0.27585, 0.3072284, 0.3769812, 0.4448997, 0.607628, 0.7821731, 1.207823, 1.649334", \
                        "0.2471936, 0.2550059, 0.2626498, 0.2795167, 0.2955875, 0.3306765, 0.363826, 0.4362165, 0.5057271, 0.6618197, 0.8247259, 1.230973, 1.658826" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
