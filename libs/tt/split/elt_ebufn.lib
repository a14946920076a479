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
                        "0.09348521, 0.09483354, 0.09612632, 0.09894087, 0.1015664, 0.1071292, 0.1121767, 0.1229128, 0.1328224, 0.154257, 0.1748087, 0.2213164, 0.2675148", \
                        "0.09965881, 0.1010035, 0.1022938, 0.1051037, 0.1077255, 0.1132831, 0.1183703, 0.1290808, 0.1389669, 0.160328, 0.1808821, 0.2273893, 0.2735875", \
                        "0.1062838, 0.1076281, 0.1089168, 0.1117248, 0.1143451, 0.1199018, 0.1249881, 0.135698, 0.145585, 0.1668745, 0.187429, 0.233939, 0.2801358", \
                        "0.1382903, 0.1396336, 0.1409235, 0.1437352, 0.1463612, 0.1519311, 0.1570319, 0.1677638, 0.1776636, 0.1990711, 0.2195912, 0.2660225, 0.3120495", \
                        "0.2062899, 0.2078016, 0.2092453, 0.2123643, 0.2152477, 0.2212801, 0.2267225, 0.2379957, 0.2481968, 0.269888, 0.2904929, 0.3369317, 0.3830098", \
                        "0.3206446, 0.3225894, 0.3244439, 0.3284258, 0.3320756, 0.33957, 0.3461484, 0.3592387, 0.3706487, 0.3940387, 0.4155278, 0.4627904, 0.5091768", \
                        "0.4251235, 0.4273963, 0.4295594, 0.4342172, 0.4384844, 0.4472312, 0.4548718, 0.4698832, 0.4826433, 0.5078448, 0.530273, 0.5783485, 0.6248235", \
                        "0.5177606, 0.520269, 0.5226593, 0.527803, 0.5325192, 0.5421844, 0.5506278, 0.5671564, 0.5810964, 0.6080897, 0.6314795, 0.6805016, 0.7272122" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09323112, 0.09893525, 0.1045595, 0.1173039, 0.1297762, 0.1578985, 0.1854353, 0.2479738, 0.3098221, 0.4517573, 0.5932169, 0.9194971, 1.245555", \
                        "0.09555058, 0.10122, 0.1068313, 0.1196112, 0.1321643, 0.160569, 0.1883996, 0.2514807, 0.3137018, 0.4561329, 0.597844, 0.9243872, 1.250558", \
                        "0.09792503, 0.1035534, 0.109139, 0.1218919, 0.1344668, 0.1629924, 0.1909888, 0.2544419, 0.3169486, 0.4598068, 0.6017593, 0.9285728, 1.254865", \
                        "0.1000607, 0.1055646, 0.1111151, 0.1237854, 0.1364232, 0.164916, 0.1929409, 0.2565536, 0.3192309, 0.4623903, 0.6045404, 0.9315974, 1.258006", \
                        "0.1062496, 0.1117307, 0.1171227, 0.1295775, 0.1419345, 0.1702038, 0.1983583, 0.2618919, 0.3248347, 0.4685256, 0.6111577, 0.9390402, 1.265899", \
                        "0.1107025, 0.116019, 0.121322, 0.133442, 0.1455908, 0.1735131, 0.2012604, 0.2647614, 0.3276386, 0.4716319, 0.614548, 0.9429372, 1.269797", \
                        "0.1020323, 0.1072021, 0.1123674, 0.1242777, 0.1361641, 0.163553, 0.190713, 0.2535889, 0.3161941, 0.4600554, 0.6031699, 0.9318941, 1.25959", \
                        "0.07830863, 0.08339019, 0.08846924, 0.1001989, 0.1119322, 0.1390127, 0.1660535, 0.2282211, 0.2905114, 0.4339259, 0.5767895, 0.9057338, 1.233622", \
                        "0.04712879, 0.05217707, 0.05721412, 0.06883808, 0.08046259, 0.1073366, 0.1342166, 0.1962826, 0.2580264, 0.4010658, 0.543719, 0.8724622, 1.200405" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.02153757, 0.02253383, 0.02351386, 0.0257369, 0.0279145, 0.03282679, 0.0376196, 0.04846651, 0.05920408, 0.08413763, 0.1094711, 0.1691792, 0.2297525", \
                        "0.02153881, 0.02252811, 0.0235168, 0.02574501, 0.02792562, 0.03284603, 0.03768687, 0.04852394, 0.05926646, 0.08418578, 0.109514, 0.1692156, 0.2297854", \
                        "0.02155015, 0.0225407, 0.02352205, 0.02575353, 0.02792842, 0.0328501, 0.03764462, 0.04851456, 0.05925911, 0.08424833, 0.1095722, 0.1692587, 0.2298219", \
                        "0.02156009, 0.02255662, 0.02353945, 0.02576516, 0.02794185, 0.0328626, 0.03765738, 0.04851303, 0.05925874, 0.08433319, 0.1096199, 0.1693, 0.2298612", \
                        "0.02169055, 0.02268078, 0.02365396, 0.02587512, 0.0280483, 0.03293934, 0.03771329, 0.04855313, 0.05929535, 0.08425879, 0.1096163, 0.1693729, 0.2301001", \
                        "0.0257825, 0.02671144, 0.02762729, 0.02968622, 0.03171226, 0.03629974, 0.04082675, 0.05111039, 0.06141754, 0.08563885, 0.110504, 0.169735, 0.2301235", \
                        "0.03571472, 0.03674056, 0.03772707, 0.03990968, 0.04197399, 0.0464602, 0.0507367, 0.06035546, 0.06997752, 0.0927683, 0.1164921, 0.1738681, 0.2330478", \
                        "0.04385953, 0.04501672, 0.04612821, 0.04856194, 0.05083198, 0.05565742, 0.06011558, 0.06966498, 0.0788841, 0.100415, 0.1228814, 0.1779533, 0.2359369", \
                        "0.05008616, 0.05133835, 0.05255589, 0.05519266, 0.05763992, 0.06281163, 0.06752533, 0.07739175, 0.08658708, 0.1074617, 0.1290364, 0.182204, 0.238821" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002992382, 0.002992506, 0.002992617, 0.00299285, 0.002993041, 0.002993359, 0.002993573, 0.002993873, 0.002994043, 0.002994249, 0.002994352, 0.002994465, 0.002994518", \
                        "0.003054539, 0.00305432, 0.003054105, 0.003053604, 0.003053102, 0.003051934, 0.003045732, 0.00304583, 0.003045889, 0.003045963, 0.003046001, 0.003046044, 0.003046064", \
                        "0.003077545, 0.003077403, 0.00307727, 0.003076957, 0.003076653, 0.00307594, 0.003075227, 0.003073583, 0.003071945, 0.00306639, 0.00306641, 0.003066433, 0.003066444", \
                        "0.003088774, 0.003088681, 0.003088581, 0.003088341, 0.003088112, 0.0030876, 0.003087095, 0.003085901, 0.003084717, 0.003076481, 0.003076494, 0.003076509, 0.003076516", \
                        "0.003107505, 0.003107464, 0.003107413, 0.003107308, 0.003107205, 0.003106974, 0.003106763, 0.003106225, 0.003105696, 0.003104469, 0.003103223, 0.003100265, 0.003093464", \
                        "0.003117685, 0.003117665, 0.003117639, 0.003117597, 0.003117552, 0.003117455, 0.003117372, 0.003117128, 0.003116903, 0.003116381, 0.003115847, 0.003114558, 0.003113234", \
                        "0.003123271, 0.00312326, 0.003123249, 0.003123228, 0.003123209, 0.003123159, 0.003123119, 0.003123023, 0.003122932, 0.003122711, 0.003122482, 0.003121945, 0.003121367", \
                        "0.003125735, 0.003125728, 0.003125716, 0.003125703, 0.003125688, 0.00312566, 0.003125631, 0.003125576, 0.00312552, 0.00312539, 0.003125262, 0.003124938, 0.003124602", \
                        "0.003126911, 0.003126904, 0.003126899, 0.003126888, 0.003126879, 0.003126854, 0.003126832, 0.003126791, 0.003126751, 0.003126663, 0.003126572, 0.00312686, 0.003126109" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002638207, 0.002638415, 0.002638616, 0.002639058, 0.002639465, 0.002640266, 0.002640908, 0.002641956, 0.002642645, 0.002643579, 0.002644092, 0.002644692, 0.002644985", \
                        "0.002681648, 0.002681571, 0.002681505, 0.002687371, 0.002681317, 0.002681245, 0.002681252, 0.002681388, 0.002681561, 0.002681909, 0.002682157, 0.002682491, 0.002682674", \
                        "0.002715054, 0.00271492, 0.002714796, 0.002714546, 0.002714336, 0.002713968, 0.002713714, 0.002713374, 0.002713212, 0.002713092, 0.002713084, 0.002713142, 0.002713199", \
                        "0.002743256, 0.002742989, 0.002742469, 0.002741681, 0.00274143, 0.002740125, 0.002739789, 0.002739265, 0.002738948, 0.002738571, 0.002738404, 0.00273826, 0.002738216", \
                        "0.002830426, 0.002829767, 0.002830129, 0.002829278, 0.002828933, 0.002828342, 0.002832091, 0.002825449, 0.002824996, 0.00282111, 0.002820233, 0.002819797, 0.002819577", \
                        "0.002929981, 0.00292981, 0.002929606, 0.002927855, 0.002927654, 0.002927326, 0.002927, 0.0029262, 0.002925425, 0.002923839, 0.002922548, 0.002924756, 0.002922158", \
                        "0.003085683, 0.003085584, 0.003085484, 0.00308526, 0.00308504, 0.003084545, 0.003083172, 0.003082635, 0.00308225, 0.003081361, 0.003080624, 0.003079018, 0.003077602", \
                        "0.003218957, 0.003218961, 0.003218959, 0.00321893, 0.003218871, 0.003218682, 0.003218445, 0.00321659, 0.003216415, 0.003216002, 0.003215466, 0.003214367, 0.003213082", \
                        "0.003330825, 0.003331484, 0.00333204, 0.003333024, 0.00333374, 0.003334751, 0.003335292, 0.003335699, 0.003333848, 0.003334358, 0.003334489, 0.003333887, 0.003331627" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002760648, 0.002760637, 0.00276063, 0.002760605, 0.002760587, 0.002760577, 0.00276058, 0.002760574, 0.002760596, 0.002760639, 0.002760664, 0.002760693, 0.002760707", \
                        "0.002770332, 0.002770252, 0.002770188, 0.002770095, 0.002770055, 0.002770096, 0.002771355, 0.002771148, 0.002771041, 0.002770925, 0.002770871, 0.002770813, 0.002770793", \
                        "0.002801134, 0.002800865, 0.002800651, 0.002800253, 0.002799964, 0.002799522, 0.002799314, 0.002799157, 0.002799254, 0.002800219, 0.002800046, 0.002799859, 0.002799773", \
                        "0.002836836, 0.002836468, 0.002836147, 0.002835535, 0.002835052, 0.002834289, 0.002833818, 0.002833254, 0.002833063, 0.002834476, 0.002834191, 0.002833879, 0.002833735", \
                        "0.002997322, 0.002996959, 0.002996619, 0.002995911, 0.002995303, 0.002994203, 0.002993406, 0.002992255, 0.002991599, 0.002990826, 0.002990547, 0.002990571, 0.002991755", \
                        "0.0032423, 0.003243295, 0.003245182, 0.003252964, 0.003264658, 0.003293124, 0.003306979, 0.003321843, 0.003330107, 0.003340103, 0.003345077, 0.003350367, 0.003352584", \
                        "0.00348554, 0.00348552, 0.003485499, 0.003485441, 0.003485371, 0.003485151, 0.003484831, 0.003483534, 0.003481036, 0.003469475, 0.003456012, 0.003458714, 0.003476353", \
                        "0.003488595, 0.003488597, 0.0034886, 0.003488603, 0.003488607, 0.003488614, 0.00348862, 0.00348863, 0.003488638, 0.003488617, 0.00348838, 0.003484904, 0.003477272", \
                        "0.003488564, 0.003488566, 0.003488567, 0.00348857, 0.003488572, 0.003488578, 0.003488583, 0.003488593, 0.003488602, 0.003488621, 0.003488639, 0.003488594, 0.003487887" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003182293, 0.003181232, 0.003180244, 0.003178213, 0.003176469, 0.003173318, 0.003171014, 0.003167527, 0.00316541, 0.003162732, 0.003161349, 0.0031598, 0.003159072", \
                        "0.003532631, 0.00353135, 0.003530174, 0.003527924, 0.003525834, 0.003522383, 0.003519981, 0.003516679, 0.003514973, 0.00351228, 0.003511005, 0.003509663, 0.003509033", \
                        "0.003833487, 0.003833917, 0.003834293, 0.003834999, 0.003835542, 0.003836408, 0.003836951, 0.003837614, 0.0038379, 0.003838113, 0.003838169, 0.003838156, 0.003838112", \
                        "0.00384256, 0.003842316, 0.003843403, 0.003843926, 0.003844455, 0.003845266, 0.003845976, 0.00384699, 0.003847567, 0.003848239, 0.003848548, 0.003848843, 0.003848952", \
                        "0.003771063, 0.00377197, 0.003771774, 0.003772899, 0.003773316, 0.003773942, 0.003775031, 0.003776146, 0.003775848, 0.003776515, 0.003775887, 0.003776468, 0.003776755", \
                        "0.003682566, 0.00368229, 0.003682047, 0.00368137, 0.003681037, 0.003681362, 0.003682445, 0.003683343, 0.003683842, 0.003684502, 0.003684621, 0.003685757, 0.003678845", \
                        "0.003530649, 0.003530683, 0.003530721, 0.003530793, 0.003530859, 0.003530943, 0.003531009, 0.003530698, 0.00353051, 0.003531421, 0.003531828, 0.003532347, 0.00353261", \
                        "0.003398124, 0.003398079, 0.003398051, 0.003397997, 0.003397967, 0.003397958, 0.003397988, 0.003398522, 0.003398445, 0.003398142, 0.0033983, 0.003399033, 0.003399651", \
                        "0.003286609, 0.003285925, 0.003285343, 0.003284297, 0.003283527, 0.003282374, 0.003281688, 0.003280938, 0.00328167, 0.003280813, 0.003280253, 0.0032803, 0.003282218" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.080545, 0.08736896, 0.09418893, 0.1099391, 0.1256795, 0.1620232, 0.1983503, 0.2822404, 0.3661092, 0.5598289, 0.753533, 1.200998, 1.648456", \
                        "0.08058318, 0.08740657, 0.09422568, 0.1099752, 0.1257156, 0.1620562, 0.198383, 0.2822724, 0.3661404, 0.5598593, 0.7535637, 1.201029, 1.648486", \
                        "0.08061483, 0.08743519, 0.0942601, 0.1100205, 0.1257614, 0.1620988, 0.1984203, 0.2823124, 0.366178, 0.5598973, 0.7535984, 1.201064, 1.648522", \
                        "0.08064434, 0.0874736, 0.09430042, 0.1100436, 0.1257983, 0.16215, 0.1984691, 0.2823489, 0.3662173, 0.5599347, 0.7536375, 1.2011, 1.648557", \
                        "0.08093387, 0.0877447, 0.09451712, 0.1102388, 0.1259356, 0.1622246, 0.1983848, 0.2824174, 0.3662935, 0.560084, 0.7538222, 1.201273, 1.648717", \
                        "0.08097658, 0.08782585, 0.09466433, 0.1105416, 0.1262896, 0.1626841, 0.1989443, 0.2827696, 0.3665604, 0.560163, 0.7538838, 1.201449, 1.649065", \
                        "0.08137053, 0.08814379, 0.09494983, 0.1106628, 0.1263969, 0.1627724, 0.1992792, 0.2831081, 0.3670456, 0.5607343, 0.7543338, 1.201764, 1.649138", \
                        "0.08273207, 0.08928586, 0.09590338, 0.1113299, 0.1269227, 0.1631138, 0.1993793, 0.2834899, 0.3673277, 0.5610264, 0.7547308, 1.202135, 1.649594", \
                        "0.08519196, 0.09143563, 0.0977648, 0.1127057, 0.127958, 0.1637286, 0.1998641, 0.2836105, 0.3677275, 0.5613615, 0.7549887, 1.202469, 1.649926" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08317259, 0.08433518, 0.0854695, 0.08799677, 0.09041663, 0.09569471, 0.1006521, 0.1113117, 0.1212798, 0.1429501, 0.1637075, 0.2104772, 0.256777", \
                        "0.08753884, 0.08869875, 0.08983034, 0.09235099, 0.09476516, 0.1000293, 0.1049198, 0.1155814, 0.1255519, 0.1472265, 0.1679864, 0.2147592, 0.2610598", \
                        "0.09393188, 0.09509121, 0.09622272, 0.09874342, 0.1011572, 0.1064222, 0.1113662, 0.1219975, 0.1319414, 0.1535301, 0.1742938, 0.2210684, 0.26737", \
                        "0.1007162, 0.1018759, 0.103007, 0.1055277, 0.1079413, 0.1132056, 0.1181502, 0.1287825, 0.1387252, 0.1602309, 0.180997, 0.2277725, 0.2740759", \
                        "0.1329994, 0.1341602, 0.1352923, 0.1378155, 0.1402302, 0.1454975, 0.1504444, 0.1610797, 0.1710257, 0.1926502, 0.2133644, 0.2600414, 0.3060843", \
                        "0.1951177, 0.1963768, 0.1975971, 0.2002986, 0.2028634, 0.2084074, 0.2135689, 0.2245749, 0.2347876, 0.2568006, 0.2777138, 0.3245698, 0.3708206", \
                        "0.2987601, 0.3003064, 0.3017973, 0.30506, 0.3081163, 0.3145853, 0.3204679, 0.33267, 0.3437074, 0.3669702, 0.3886593, 0.436434, 0.483085", \
                        "0.3951736, 0.3969716, 0.3987048, 0.4024892, 0.4060188, 0.4134393, 0.4201081, 0.4336809, 0.4456791, 0.470348, 0.4928767, 0.5416327, 0.5886614", \
                        "0.4821686, 0.4841669, 0.4860858, 0.4902722, 0.4941684, 0.5023406, 0.5096504, 0.5244019, 0.5372804, 0.563274, 0.5865969, 0.6363244, 0.6837711" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07586361, 0.0808272, 0.08578971, 0.09725038, 0.1087069, 0.1351637, 0.1616126, 0.2226997, 0.2837769, 0.4248612, 0.5659385, 0.8918389, 1.217737", \
                        "0.08214837, 0.08711157, 0.09207505, 0.1035356, 0.114992, 0.1414477, 0.1678964, 0.2289836, 0.2900607, 0.4311445, 0.5722219, 0.8981222, 1.22402", \
                        "0.08900418, 0.09396386, 0.09892857, 0.1103878, 0.1218421, 0.1482983, 0.174747, 0.2358323, 0.2969083, 0.4379927, 0.5790692, 0.9049696, 1.230867", \
                        "0.09545374, 0.100415, 0.1053748, 0.1168288, 0.1282764, 0.1547202, 0.1811668, 0.2422503, 0.3033248, 0.4444087, 0.5854856, 0.9113854, 1.237283", \
                        "0.1232193, 0.1281803, 0.1331498, 0.1446066, 0.1560586, 0.1825086, 0.2090858, 0.2700045, 0.3310482, 0.4720548, 0.6130806, 0.9389806, 1.264878", \
                        "0.1782301, 0.1842215, 0.1901746, 0.2034458, 0.2161788, 0.2440646, 0.270668, 0.3318737, 0.3929984, 0.5340957, 0.6751339, 1.000886, 1.326608", \
                        "0.2720324, 0.2809889, 0.2896054, 0.3082135, 0.3257615, 0.3629599, 0.3969563, 0.4681733, 0.5332899, 0.6754198, 0.8168036, 1.142916, 1.468804", \
                        "0.3518581, 0.3639715, 0.3755506, 0.4005931, 0.4234251, 0.4714281, 0.5141444, 0.6007206, 0.6773332, 0.8348449, 0.9786721, 1.305709, 1.631983", \
                        "0.415038, 0.4300591, 0.4443797, 0.4752481, 0.5035814, 0.5615748, 0.6128811, 0.7148612, 0.8029548, 0.9794451, 1.135992, 1.467625, 1.794545" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01896185, 0.02009983, 0.02122218, 0.02374152, 0.02616848, 0.03155397, 0.03670344, 0.04811171, 0.0591966, 0.08452426, 0.109973, 0.1696241, 0.2300557", \
                        "0.01895658, 0.02009518, 0.02121913, 0.02373469, 0.02617236, 0.03156581, 0.03675201, 0.04817025, 0.0592412, 0.08457173, 0.1100177, 0.1696602, 0.2300875", \
                        "0.01895255, 0.02009805, 0.02121865, 0.02374051, 0.02617579, 0.03156624, 0.0367245, 0.04813878, 0.05925175, 0.08462566, 0.1100688, 0.1697026, 0.2301254", \
                        "0.01895565, 0.02009773, 0.02121978, 0.02373874, 0.02617327, 0.03156649, 0.03672376, 0.04815145, 0.05925298, 0.0847129, 0.1101467, 0.1697626, 0.2301763", \
                        "0.01899019, 0.02012763, 0.02124701, 0.02375955, 0.02619557, 0.03158095, 0.03673471, 0.04816119, 0.05926219, 0.08461962, 0.1101129, 0.169827, 0.2303612", \
                        "0.0208474, 0.02195428, 0.02304511, 0.0254963, 0.02786734, 0.03314825, 0.03822242, 0.04950908, 0.06049162, 0.08561958, 0.1108997, 0.1702563, 0.2305479", \
                        "0.02608693, 0.02721909, 0.02831948, 0.03077771, 0.03314064, 0.03833503, 0.04327883, 0.0542144, 0.06487483, 0.08934447, 0.1141116, 0.1726107, 0.2322262", \
                        "0.03099894, 0.03219643, 0.03335526, 0.03593857, 0.03839182, 0.04371922, 0.04871157, 0.05957575, 0.07001658, 0.09380323, 0.1178646, 0.1750692, 0.2339811", \
                        "0.03491966, 0.03616982, 0.03738613, 0.04008489, 0.04263095, 0.04813318, 0.05324654, 0.06424206, 0.07463729, 0.09803585, 0.1215657, 0.1776438, 0.2357549" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003621824, 0.003621824, 0.003621824, 0.003621824, 0.003621824, 0.003621825, 0.003621825, 0.003621825, 0.003621825, 0.003621825, 0.003621825, 0.003621825, 0.003621825", \
                        "0.003699663, 0.003702937, 0.003698911, 0.003698076, 0.003700861, 0.003695483, 0.003686899, 0.003686899, 0.003686899, 0.003686899, 0.003686899, 0.003686899, 0.003686899", \
                        "0.003726596, 0.003726352, 0.003726133, 0.00372563, 0.00372514, 0.003724069, 0.003723019, 0.003720712, 0.003718471, 0.003711242, 0.003711242, 0.003711242, 0.003711242", \
                        "0.003739708, 0.003739533, 0.003739367, 0.003739005, 0.003738664, 0.003737874, 0.003737132, 0.003735477, 0.003733855, 0.003723197, 0.003723197, 0.003723197, 0.003723197", \
                        "0.003761777, 0.003761702, 0.003761629, 0.00376148, 0.003761322, 0.00376099, 0.00376068, 0.003759938, 0.003759227, 0.00376069, 0.003755987, 0.003752193, 0.003743497", \
                        "0.00377906, 0.003777113, 0.003774735, 0.003774674, 0.003774607, 0.003774465, 0.00377432, 0.003774009, 0.003773707, 0.003773008, 0.003772303, 0.003770646, 0.003768964", \
                        "0.003797916, 0.003797842, 0.003797767, 0.003796429, 0.003796374, 0.003796248, 0.003796239, 0.003784634, 0.003784499, 0.003784205, 0.003784785, 0.003783186, 0.003782461", \
                        "0.0038126, 0.003812547, 0.003812495, 0.003812379, 0.003811233, 0.003811154, 0.003811075, 0.003810891, 0.003792735, 0.003792558, 0.00379238, 0.003791956, 0.003791514", \
                        "0.003823459, 0.003823417, 0.003823375, 0.003823282, 0.003823194, 0.003822085, 0.003822029, 0.003821894, 0.00382176, 0.003800312, 0.003800185, 0.003799884, 0.003799566" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003865275, 0.003865275, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274, 0.003865274", \
                        "0.003985984, 0.003986012, 0.003986045, 0.003986106, 0.003986174, 0.003986303, 0.003986876, 0.003986875, 0.003986875, 0.003986875, 0.003986875, 0.003986875, 0.003986874", \
                        "0.004093885, 0.004093891, 0.004093907, 0.004093918, 0.00409395, 0.004093998, 0.004094029, 0.004094146, 0.004094249, 0.004094558, 0.004094557, 0.004094557, 0.004094557", \
                        "0.004175528, 0.004175536, 0.004175541, 0.004175555, 0.004175567, 0.004175598, 0.004175624, 0.004175698, 0.004175768, 0.004176243, 0.004176242, 0.004176242, 0.004176242", \
                        "0.004407154, 0.004407155, 0.004407156, 0.004407159, 0.004407159, 0.004407161, 0.004407161, 0.004407159, 0.004407157, 0.004407141, 0.004407116, 0.004407025, 0.004406588", \
                        "0.004738162, 0.004723099, 0.004717352, 0.004716321, 0.004716031, 0.0047187, 0.004724738, 0.004734692, 0.004736489, 0.00473786, 0.004738393, 0.004738744, 0.004738656", \
                        "0.004922561, 0.004921179, 0.004919306, 0.004912705, 0.004902726, 0.004868426, 0.004828151, 0.004828742, 0.004828494, 0.004826895, 0.004824068, 0.004822085, 0.004826983", \
                        "0.00491486, 0.004914841, 0.004914806, 0.004914612, 0.00491416, 0.004910675, 0.004901775, 0.004857478, 0.004825345, 0.004825352, 0.004825337, 0.004824848, 0.004823385", \
                        "0.004905927, 0.004905929, 0.00490593, 0.004905928, 0.004905914, 0.004905728, 0.004904648, 0.004893489, 0.004864812, 0.004819512, 0.00481952, 0.004819529, 0.004819431" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08051679, 0.08732765, 0.094139, 0.1098757, 0.1256218, 0.1619991, 0.1983402, 0.2822367, 0.3661076, 0.5598286, 0.7535329, 1.200998, 1.648456", \
                        "0.08054744, 0.0873532, 0.09417038, 0.1099101, 0.1256638, 0.1620352, 0.1983722, 0.2822671, 0.366138, 0.5598591, 0.7535636, 1.201029, 1.648486", \
                        "0.08059549, 0.08739184, 0.09421824, 0.1099517, 0.1257124, 0.1620752, 0.1984142, 0.2823087, 0.3661782, 0.5598968, 0.7535994, 1.201064, 1.648521", \
                        "0.0806465, 0.08745409, 0.09425514, 0.1099885, 0.125747, 0.1621179, 0.1984607, 0.282342, 0.3662147, 0.5599337, 0.7536369, 1.2011, 1.648557", \
                        "0.08313777, 0.08956726, 0.09603164, 0.1111183, 0.1263287, 0.1622099, 0.1983818, 0.2824166, 0.3663022, 0.560078, 0.7538226, 1.201273, 1.648721", \
                        "0.1009105, 0.1067274, 0.1123264, 0.1254478, 0.1390144, 0.1714345, 0.2049238, 0.2847329, 0.3667589, 0.5601025, 0.7538833, 1.20148, 1.649034", \
                        "0.1478239, 0.1541065, 0.1603474, 0.1744853, 0.1881494, 0.2187126, 0.2487697, 0.3177278, 0.3909361, 0.5701297, 0.7568816, 1.201588, 1.649147", \
                        "0.1989958, 0.2060349, 0.212967, 0.2283664, 0.2434468, 0.2760637, 0.3074682, 0.3771082, 0.4449543, 0.607628, 0.7821731, 1.207823, 1.649334", \
                        "0.247241, 0.2550923, 0.2627254, 0.2795433, 0.2956501, 0.3310039, 0.3641509, 0.4364551, 0.5057631, 0.6618197, 0.8247259, 1.230973, 1.658826" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
