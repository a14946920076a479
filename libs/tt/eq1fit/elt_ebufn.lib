/* elt_ebufn_eq1fit_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_ebufn_eq1fit_tt") {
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
            capacitance : 0.002903652;
            fall_capacitance : 0.002903652;
            rise_capacitance : 0.002903555;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=1, fall A=0 (Z held at 1 by a DC source; largest of 2, spread 0.50% rise, 0.00% fall); creep to 50 ns +0.000% rise, +0.000% fall */
            capacitance : 0.003906841;
            fall_capacitance : 0.003906775;
            rise_capacitance : 0.003906841;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=0 TE_B=1, fall A=0 TE_B=1 (Z driven with the driver off; largest of 2, spread 43.40% rise, 49.85% fall); creep to 50 ns +2.763% rise, +0.002% fall */
            capacitance : 0.003841144;
            fall_capacitance : 0.003841144;
            rise_capacitance : 0.003523866;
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
                        "0.08612371, 0.08742631, 0.08867774, 0.09140573, 0.09395637, 0.09937525, 0.1043503, 0.1148704, 0.1246294, 0.1458611, 0.1663187, 0.212766, 0.2589616", \
                        "0.09012446, 0.0914168, 0.09265699, 0.0953642, 0.0978961, 0.1032782, 0.1082354, 0.1187489, 0.128506, 0.1497366, 0.1701934, 0.2166398, 0.2628342", \
                        "0.09631917, 0.09760728, 0.09884306, 0.1015436, 0.1040706, 0.1094466, 0.1144403, 0.1249273, 0.1345879, 0.1558196, 0.1762756, 0.2227219, 0.2689149", \
                        "0.1029637, 0.1042495, 0.1054842, 0.1081818, 0.1107084, 0.1160817, 0.1210745, 0.1315608, 0.1412943, 0.1623814, 0.18284, 0.2292857, 0.2754783", \
                        "0.1350304, 0.1363156, 0.1375509, 0.1402532, 0.1427843, 0.1481738, 0.1531809, 0.163691, 0.1734397, 0.1946428, 0.2150695, 0.2614407, 0.3074718", \
                        "0.2016667, 0.2031267, 0.2045212, 0.2075411, 0.2103384, 0.2162065, 0.2215202, 0.2325736, 0.2426566, 0.2643011, 0.2848056, 0.3311582, 0.3772136", \
                        "0.3131074, 0.3149763, 0.3167597, 0.3206016, 0.324129, 0.3313911, 0.3377817, 0.3505298, 0.3618052, 0.3848601, 0.40617, 0.4532742, 0.4996329", \
                        "0.4154105, 0.4175824, 0.4196575, 0.4241304, 0.4282401, 0.4366922, 0.4440975, 0.4586798, 0.4712293, 0.4959441, 0.5180658, 0.5657969, 0.6121511", \
                        "0.5065665, 0.5089563, 0.5112381, 0.516167, 0.5206944, 0.5300122, 0.5381752, 0.5542109, 0.5677726, 0.5942894, 0.6172761, 0.6657933, 0.7122941" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09552215, 0.1011844, 0.1067693, 0.1194299, 0.1318312, 0.159826, 0.1872647, 0.2496406, 0.3113847, 0.4531858, 0.5945742, 0.9207708, 1.246788", \
                        "0.097665, 0.1032797, 0.1088626, 0.1215729, 0.1340773, 0.1623736, 0.1901192, 0.2530498, 0.315154, 0.457417, 0.599035, 0.9254654, 1.251579", \
                        "0.09992123, 0.1055225, 0.1110624, 0.1237599, 0.1362799, 0.1646765, 0.1925615, 0.2558305, 0.3182112, 0.4608728, 0.6027165, 0.9293986, 1.255623", \
                        "0.1017589, 0.1073201, 0.1128403, 0.1254644, 0.1379476, 0.1662654, 0.1942278, 0.2576846, 0.3202551, 0.4632379, 0.6052725, 0.9321899, 1.258526", \
                        "0.1071787, 0.1126121, 0.1180185, 0.1304299, 0.1427492, 0.1709095, 0.1989166, 0.2622923, 0.3251209, 0.4685898, 0.6109291, 0.9385825, 1.265315", \
                        "0.1100531, 0.1153741, 0.1206779, 0.1328807, 0.1450234, 0.1728886, 0.2005531, 0.2638983, 0.326649, 0.470419, 0.6132881, 0.9411816, 1.26813", \
                        "0.09897634, 0.1041535, 0.1093233, 0.1212431, 0.1331357, 0.16052, 0.1878059, 0.2505602, 0.3130275, 0.4567187, 0.5996195, 0.928296, 1.255369", \
                        "0.07317542, 0.07825462, 0.08333368, 0.09506887, 0.1068001, 0.1338783, 0.1609203, 0.2232355, 0.2854018, 0.4285081, 0.5713306, 0.900093, 1.227505", \
                        "0.04035104, 0.04537147, 0.05038982, 0.06198777, 0.07360149, 0.10046, 0.1273343, 0.1893619, 0.251309, 0.3940967, 0.5365887, 0.8651381, 1.192744" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0216853, 0.02264692, 0.02359887, 0.02576995, 0.02791189, 0.03276331, 0.03752693, 0.04835877, 0.05912487, 0.08418029, 0.1096421, 0.1695641, 0.2302449", \
                        "0.02169323, 0.02266071, 0.02360574, 0.02579914, 0.02793882, 0.03281755, 0.03759726, 0.0484147, 0.05918481, 0.08423255, 0.1096879, 0.1695975, 0.2302751", \
                        "0.02170551, 0.02267178, 0.02363055, 0.02580257, 0.02795956, 0.03284081, 0.03756331, 0.04841099, 0.05927156, 0.0842985, 0.1097461, 0.1696459, 0.2303159", \
                        "0.0217207, 0.02268402, 0.02364527, 0.02581616, 0.02796111, 0.03282851, 0.03756992, 0.04841205, 0.05917833, 0.08437277, 0.1097866, 0.1696796, 0.2303505", \
                        "0.0218686, 0.02283156, 0.02379152, 0.02595708, 0.02808333, 0.03293796, 0.03764146, 0.04845955, 0.05921244, 0.08428914, 0.1097797, 0.1697391, 0.2305559", \
                        "0.02665006, 0.02753247, 0.02839075, 0.03038013, 0.032346, 0.03684353, 0.04131814, 0.0515676, 0.06190617, 0.08598662, 0.1109065, 0.1701822, 0.2306257", \
                        "0.03733842, 0.03828688, 0.03922255, 0.04128217, 0.04323904, 0.04755354, 0.05167766, 0.0610901, 0.07048136, 0.09320705, 0.1169685, 0.1744803, 0.2337768", \
                        "0.04609747, 0.04717601, 0.04820972, 0.0504938, 0.05262565, 0.05723545, 0.06147689, 0.07075688, 0.07966637, 0.1009418, 0.1233043, 0.1785102, 0.2365873", \
                        "0.05282689, 0.05398538, 0.05510933, 0.05756412, 0.05987188, 0.06475704, 0.06927435, 0.07877143, 0.08770165, 0.108109, 0.1295017, 0.1827164, 0.2394871" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002460778, 0.002460968, 0.002461138, 0.002461458, 0.002461741, 0.002462216, 0.002462539, 0.002462993, 0.002463253, 0.002463569, 0.002463727, 0.002463901, 0.002463982", \
                        "0.002533364, 0.002532973, 0.002532568, 0.002531619, 0.002530639, 0.002528188, 0.002527465, 0.002527614, 0.002527702, 0.002527814, 0.002527872, 0.002527937, 0.002527967", \
                        "0.002561225, 0.002560976, 0.002560725, 0.002560133, 0.002561217, 0.002558179, 0.002560093, 0.002558792, 0.002552901, 0.00255296, 0.002552991, 0.002553027, 0.002553044", \
                        "0.002574854, 0.002574668, 0.002574482, 0.002574059, 0.002573628, 0.002572644, 0.002574022, 0.002573076, 0.002572106, 0.002565396, 0.002565416, 0.002565439, 0.00256545", \
                        "0.002597646, 0.00259756, 0.002597475, 0.002597281, 0.002597086, 0.002596649, 0.002597243, 0.002596818, 0.002596393, 0.002595387, 0.002594361, 0.00259193, 0.002586349", \
                        "0.002610038, 0.002609999, 0.002609961, 0.002609875, 0.00260979, 0.002609597, 0.002609971, 0.002608952, 0.002608498, 0.002609046, 0.002608603, 0.002607543, 0.002606448", \
                        "0.002616678, 0.002616661, 0.002616643, 0.002616607, 0.002616639, 0.002616487, 0.002616405, 0.002616213, 0.002616434, 0.002616253, 0.002616064, 0.002615608, 0.002615138", \
                        "0.00261952, 0.002619508, 0.002619495, 0.002619472, 0.00261945, 0.0026194, 0.002619351, 0.002619238, 0.002619369, 0.002619264, 0.002619155, 0.002618887, 0.002618604", \
                        "0.002620872, 0.002620862, 0.002620851, 0.002620835, 0.002620818, 0.002620784, 0.002620749, 0.002620672, 0.002620595, 0.002620695, 0.00262062, 0.002620433, 0.002620234" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002086303, 0.002086543, 0.002086779, 0.002087299, 0.002087782, 0.002088749, 0.002089539, 0.002090869, 0.002091758, 0.002092948, 0.002093602, 0.002094372, 0.002094748", \
                        "0.002141601, 0.002141077, 0.002140988, 0.002145352, 0.002140722, 0.002140598, 0.002140581, 0.002140707, 0.002140894, 0.00214129, 0.002141582, 0.002141996, 0.002142222", \
                        "0.002189454, 0.002188696, 0.002188002, 0.002186419, 0.002184989, 0.002184524, 0.002184205, 0.002183768, 0.002183554, 0.00218338, 0.002183356, 0.002183407, 0.00218347", \
                        "0.002226691, 0.002226084, 0.002229086, 0.002224208, 0.002222916, 0.002220486, 0.002219658, 0.00221904, 0.002218662, 0.002218209, 0.002218006, 0.002217827, 0.002217772", \
                        "0.002340804, 0.002339301, 0.002339023, 0.00233857, 0.002337878, 0.002336585, 0.002337942, 0.002332871, 0.002332573, 0.002329512, 0.002329243, 0.002328722, 0.002328457", \
                        "0.002478831, 0.002478671, 0.002478506, 0.002478134, 0.002477776, 0.00247698, 0.002476144, 0.00247479, 0.00247421, 0.002472685, 0.002471368, 0.002472927, 0.002472405", \
                        "0.002700714, 0.002700608, 0.002700504, 0.002700264, 0.002700033, 0.00269951, 0.002699019, 0.002697947, 0.002696973, 0.002695761, 0.002694953, 0.002693453, 0.00269203", \
                        "0.002891978, 0.002892194, 0.002892359, 0.002892567, 0.002892687, 0.002892716, 0.002892627, 0.00289215, 0.0028915, 0.002889648, 0.002889009, 0.002887471, 0.00288593", \
                        "0.00304329, 0.003045067, 0.003046727, 0.003049394, 0.003051492, 0.003054693, 0.003056597, 0.003058728, 0.003059137, 0.003057831, 0.003055651, 0.003054101, 0.003052431" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002238265, 0.002238323, 0.002238378, 0.002238515, 0.0022386, 0.002238775, 0.0022389, 0.002239094, 0.00223925, 0.002239448, 0.002239554, 0.002239675, 0.002239732", \
                        "0.002264737, 0.002264655, 0.002264609, 0.002264576, 0.00226464, 0.002265219, 0.002265032, 0.002264756, 0.002264626, 0.002264496, 0.002264438, 0.002264386, 0.002264363", \
                        "0.002316097, 0.002315624, 0.002315245, 0.002314585, 0.002314113, 0.002313478, 0.002312204, 0.002311671, 0.002312921, 0.002312311, 0.002312015, 0.002311698, 0.002311554", \
                        "0.002372203, 0.00237153, 0.002370939, 0.002369818, 0.00236896, 0.002367596, 0.002366132, 0.002364903, 0.002364329, 0.002365314, 0.002364799, 0.002364236, 0.002363976", \
                        "0.002607801, 0.002607358, 0.002606919, 0.002605956, 0.002605086, 0.002603439, 0.002602009, 0.002600064, 0.002598911, 0.002597432, 0.002596759, 0.002596317, 0.002597216", \
                        "0.002923218, 0.002922356, 0.002922175, 0.00292477, 0.002931709, 0.002959183, 0.00298457, 0.003009118, 0.003021841, 0.003037827, 0.003045754, 0.003054355, 0.003058108", \
                        "0.003180338, 0.003180327, 0.003180316, 0.003180283, 0.003180243, 0.003180109, 0.003179906, 0.003179028, 0.003177126, 0.003167191, 0.003153014, 0.003147099, 0.003165665", \
                        "0.003182549, 0.003182553, 0.003182556, 0.003182563, 0.00318257, 0.003182584, 0.003182597, 0.003182626, 0.003182593, 0.003182596, 0.00318245, 0.003179637, 0.003172486", \
                        "0.00318265, 0.003182653, 0.003182656, 0.00318266, 0.003182665, 0.003182675, 0.003182684, 0.003182705, 0.003182725, 0.003182702, 0.003182721, 0.0031827, 0.003182122" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002784113, 0.002782717, 0.002781421, 0.002778759, 0.00277649, 0.002772369, 0.002769322, 0.002764641, 0.002761789, 0.002758202, 0.002756352, 0.002754283, 0.002753312", \
                        "0.003293754, 0.003292667, 0.003291167, 0.003288429, 0.003285735, 0.003281487, 0.003278505, 0.003274154, 0.003271599, 0.003268508, 0.00326705, 0.00326503, 0.003264081", \
                        "0.003566878, 0.003567137, 0.003567377, 0.003567709, 0.003567433, 0.003568655, 0.003569394, 0.003570333, 0.003570783, 0.003571185, 0.003571298, 0.003571322, 0.003571301", \
                        "0.003551778, 0.003552211, 0.003552618, 0.00355318, 0.003553645, 0.003554973, 0.003554838, 0.003556128, 0.00355687, 0.003557742, 0.003558148, 0.003558542, 0.003558696", \
                        "0.003452339, 0.00345289, 0.00345325, 0.003453743, 0.003454309, 0.00345492, 0.003456784, 0.003457401, 0.003457226, 0.003457625, 0.00345695, 0.003457674, 0.003458031", \
                        "0.003322529, 0.00332224, 0.003321945, 0.00332132, 0.003320911, 0.003321279, 0.003322582, 0.003323528, 0.003323993, 0.003324898, 0.003325339, 0.003326448, 0.003319886", \
                        "0.003104508, 0.003104574, 0.003104638, 0.003104774, 0.003104887, 0.003105071, 0.003105143, 0.003104986, 0.003104917, 0.003106084, 0.003106693, 0.00310738, 0.003107885", \
                        "0.00291396, 0.002913719, 0.002913527, 0.002913263, 0.002913087, 0.002912917, 0.002912857, 0.002912927, 0.00291309, 0.00291363, 0.002913871, 0.002915217, 0.002916248", \
                        "0.002762982, 0.002761187, 0.002759645, 0.002756799, 0.002754661, 0.002751364, 0.002749367, 0.002747169, 0.002746306, 0.002746859, 0.002748237, 0.002749303, 0.002750739" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0827019, 0.08952422, 0.09634334, 0.1120927, 0.1278321, 0.1641755, 0.2005019, 0.2843914, 0.36826, 0.56198, 0.7556842, 1.203149, 1.650608", \
                        "0.08273135, 0.08955698, 0.09637489, 0.1121253, 0.1278658, 0.1642094, 0.2005346, 0.2844228, 0.3682919, 0.5620111, 0.7557145, 1.20318, 1.650638", \
                        "0.08272888, 0.08956076, 0.09638487, 0.1121547, 0.1279142, 0.1642526, 0.2005746, 0.2844622, 0.3683303, 0.5620471, 0.7557512, 1.203216, 1.650672", \
                        "0.08272771, 0.08956334, 0.09638393, 0.1121552, 0.1278994, 0.1642948, 0.2006115, 0.2845038, 0.3683696, 0.5620852, 0.7557839, 1.203252, 1.650708", \
                        "0.08302951, 0.08983232, 0.09663296, 0.1123484, 0.1280723, 0.1643621, 0.2005348, 0.2845736, 0.3684522, 0.5622359, 0.7559741, 1.203422, 1.650871", \
                        "0.08318755, 0.09002459, 0.09685549, 0.1126427, 0.1284074, 0.1648374, 0.2011159, 0.2849666, 0.3687443, 0.5623297, 0.7560356, 1.203592, 1.651214", \
                        "0.08358917, 0.09037464, 0.09717745, 0.1128982, 0.1286407, 0.1649984, 0.2013285, 0.2852722, 0.3692712, 0.5629595, 0.7565451, 1.203944, 1.651335", \
                        "0.08478986, 0.09139612, 0.09805215, 0.1135685, 0.1291735, 0.1653756, 0.2016638, 0.285545, 0.3694005, 0.5632931, 0.7570063, 1.204378, 1.651801", \
                        "0.08708124, 0.09338196, 0.09977255, 0.1148445, 0.1301561, 0.1660164, 0.2021677, 0.2859418, 0.3697168, 0.5634772, 0.7572938, 1.204656, 1.652108" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07659642, 0.07768517, 0.07875189, 0.08113549, 0.08342695, 0.08845636, 0.09321567, 0.1035451, 0.113294, 0.1346781, 0.1553039, 0.2019864, 0.2482856", \
                        "0.0810776, 0.08216434, 0.08322551, 0.08559796, 0.08787796, 0.0928809, 0.09767263, 0.1079543, 0.117705, 0.1390924, 0.1597207, 0.206405, 0.2527048", \
                        "0.08755593, 0.08864204, 0.08970338, 0.0920752, 0.0943549, 0.09940167, 0.10415, 0.1144552, 0.124101, 0.1454926, 0.1661221, 0.2128095, 0.2591089", \
                        "0.09440304, 0.0954891, 0.09655016, 0.09892213, 0.1012017, 0.1062051, 0.1109967, 0.1213021, 0.131028, 0.1522654, 0.1728995, 0.2195857, 0.2658876", \
                        "0.1266599, 0.1277511, 0.1288165, 0.1311956, 0.1334812, 0.1385398, 0.1432945, 0.1536104, 0.1633435, 0.1846926, 0.2052836, 0.2518866, 0.2980083", \
                        "0.1866689, 0.1879022, 0.1890965, 0.1917311, 0.1942297, 0.1996231, 0.2047174, 0.2154045, 0.2255679, 0.247396, 0.2682212, 0.315012, 0.3612666", \
                        "0.2866684, 0.2882187, 0.289712, 0.2929736, 0.2960168, 0.3024294, 0.3082338, 0.3203419, 0.3312313, 0.3542421, 0.3757787, 0.4234012, 0.4700282", \
                        "0.3805691, 0.3823781, 0.3841176, 0.3879095, 0.3914278, 0.3988, 0.4053994, 0.4188718, 0.4307014, 0.4550405, 0.477342, 0.5258219, 0.5727533", \
                        "0.465985, 0.4679916, 0.4699183, 0.4741068, 0.4779964, 0.4861089, 0.4933369, 0.5078633, 0.5206563, 0.5462502, 0.5692834, 0.6186217, 0.6659025" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07742469, 0.08239052, 0.0873545, 0.09881729, 0.1102755, 0.1367343, 0.1631844, 0.2242728, 0.2853506, 0.4264357, 0.5675133, 0.8934143, 1.219313", \
                        "0.08371605, 0.08867754, 0.09364114, 0.1051037, 0.1165615, 0.1430194, 0.1694699, 0.2305581, 0.2916357, 0.4327205, 0.573798, 0.8996988, 1.225597", \
                        "0.09062236, 0.09557979, 0.1005343, 0.1119782, 0.1234151, 0.1498715, 0.1763193, 0.2374079, 0.2984853, 0.4395688, 0.5806467, 0.906547, 1.232445", \
                        "0.09709425, 0.1020512, 0.1070048, 0.1184484, 0.1298878, 0.1562998, 0.1827405, 0.2438274, 0.3049038, 0.4459869, 0.5870635, 0.9129641, 1.238862", \
                        "0.1248745, 0.1298385, 0.1347987, 0.146251, 0.1576937, 0.1841172, 0.2106644, 0.2715855, 0.3326297, 0.4736375, 0.6146633, 0.9405648, 1.266463", \
                        "0.1801867, 0.1862368, 0.1921415, 0.2053221, 0.2179826, 0.2457259, 0.2722876, 0.3334527, 0.3945785, 0.5356754, 0.6767142, 1.002473, 1.328195", \
                        "0.2748948, 0.2837397, 0.2922511, 0.3108454, 0.3282411, 0.3651728, 0.398987, 0.4699435, 0.534896, 0.6769902, 0.8183751, 1.144493, 1.470381", \
                        "0.3557184, 0.3676634, 0.3790988, 0.4038529, 0.4267205, 0.4743022, 0.5167216, 0.6028835, 0.6792478, 0.8364811, 0.980237, 1.307282, 1.633553", \
                        "0.4198025, 0.4346171, 0.4487498, 0.4792343, 0.5072742, 0.5650924, 0.6160276, 0.7174329, 0.8051833, 0.9812461, 1.137644, 1.469193, 1.796119" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01852429, 0.01960687, 0.02067301, 0.02309159, 0.02545062, 0.03072431, 0.03582981, 0.04725127, 0.05842261, 0.08402046, 0.109719, 0.1697625, 0.2304006", \
                        "0.01852307, 0.01961018, 0.02067597, 0.02311251, 0.02548035, 0.03077075, 0.0358476, 0.04730484, 0.05847316, 0.08406056, 0.1097573, 0.169798, 0.2304306", \
                        "0.01851446, 0.01960872, 0.02068249, 0.02309636, 0.02547311, 0.03072789, 0.03584842, 0.04728849, 0.05854347, 0.08412726, 0.1098156, 0.1698428, 0.230472", \
                        "0.01852037, 0.01961232, 0.02067891, 0.02310399, 0.02547927, 0.03077125, 0.0358445, 0.04727851, 0.05847751, 0.08415972, 0.1098634, 0.1698879, 0.2305134", \
                        "0.01864226, 0.01971842, 0.02078814, 0.02320436, 0.02555014, 0.03079909, 0.03589918, 0.04732045, 0.05850536, 0.08412136, 0.1098544, 0.1699258, 0.2306966", \
                        "0.02141217, 0.02245095, 0.02346667, 0.02577788, 0.02803307, 0.03312507, 0.03801451, 0.04926852, 0.06014364, 0.0853867, 0.1108237, 0.1704702, 0.2308603", \
                        "0.02748517, 0.02851894, 0.02954761, 0.03183237, 0.03404674, 0.03895384, 0.04371148, 0.05426437, 0.0647456, 0.0890856, 0.1139051, 0.1726513, 0.2325483", \
                        "0.03269574, 0.03378282, 0.03485704, 0.03723292, 0.03951792, 0.04451026, 0.04928843, 0.05969565, 0.06987385, 0.0934111, 0.1173973, 0.1748477, 0.2340055", \
                        "0.03679552, 0.03792677, 0.03902514, 0.04150743, 0.04387601, 0.04901919, 0.0538409, 0.0644085, 0.07442343, 0.09745863, 0.1208995, 0.177152, 0.2355219" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003087365, 0.003086506, 0.003086506, 0.003086507, 0.003086507, 0.003086507, 0.003086507, 0.003086508, 0.003086508, 0.003086508, 0.003086508, 0.003086508, 0.003086508", \
                        "0.00317645, 0.003175799, 0.003175147, 0.003173629, 0.003172095, 0.003168804, 0.003172886, 0.003166833, 0.003166833, 0.003166833, 0.003166833, 0.003166833, 0.003166833", \
                        "0.003209094, 0.003208694, 0.003208295, 0.003207397, 0.003206492, 0.003207793, 0.003206916, 0.003204947, 0.003196782, 0.003196782, 0.003196782, 0.003196782, 0.003196782", \
                        "0.003225011, 0.003224721, 0.003224431, 0.003223786, 0.003223139, 0.003221705, 0.003223442, 0.003222027, 0.00322064, 0.003211489, 0.003211489, 0.003211489, 0.003211489", \
                        "0.003251681, 0.003251558, 0.003251435, 0.003251153, 0.003250872, 0.003251296, 0.003251021, 0.003250404, 0.003249799, 0.003248416, 0.003247018, 0.00324375, 0.003236274", \
                        "0.003273619, 0.003272292, 0.003272153, 0.003266871, 0.003266754, 0.003266487, 0.003267101, 0.003265598, 0.003266306, 0.003265709, 0.003265105, 0.003263679, 0.003262218", \
                        "0.003291918, 0.003291846, 0.003291774, 0.003291619, 0.003291464, 0.003291144, 0.003290825, 0.003278148, 0.003278039, 0.003277786, 0.003277528, 0.00327691, 0.003276279", \
                        "0.003306859, 0.003306806, 0.003306754, 0.003306643, 0.003306533, 0.003306314, 0.003306097, 0.003305654, 0.003286622, 0.003286473, 0.003286319, 0.00328595, 0.003285567", \
                        "0.003317826, 0.003317782, 0.003317738, 0.003317646, 0.003317553, 0.00331738, 0.003317205, 0.003316868, 0.003316529, 0.003294379, 0.00329427, 0.003294006, 0.003293729" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003332831, 0.003332698, 0.003332698, 0.003332698, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697", \
                        "0.003481825, 0.00348189, 0.003481947, 0.003482123, 0.00348232, 0.003482654, 0.003482156, 0.003482688, 0.003482688, 0.003482687, 0.003482687, 0.003482687, 0.003482687", \
                        "0.003624119, 0.003624131, 0.003624155, 0.003624187, 0.00362427, 0.00362418, 0.003624228, 0.003624335, 0.003624842, 0.003624842, 0.003624841, 0.003624841, 0.003624841", \
                        "0.003740234, 0.003740243, 0.003740252, 0.003740275, 0.003740301, 0.003740355, 0.003740288, 0.003740346, 0.003740405, 0.003740918, 0.003740918, 0.003740918, 0.003740918", \
                        "0.004048014, 0.004048007, 0.004048, 0.004047984, 0.004047969, 0.004047989, 0.004047974, 0.004047942, 0.004047911, 0.004047832, 0.004047748, 0.004047515, 0.00404678", \
                        "0.00444906, 0.004435202, 0.004423704, 0.004422797, 0.004420968, 0.00441931, 0.004422158, 0.004436915, 0.004443763, 0.004446343, 0.004447226, 0.004447932, 0.004448001", \
                        "0.0046159, 0.00461438, 0.004612344, 0.004605357, 0.004594942, 0.004559938, 0.004519701, 0.004522591, 0.004522416, 0.004521003, 0.0045179, 0.004513696, 0.004519232", \
                        "0.004608756, 0.004608734, 0.004608693, 0.004608472, 0.004607933, 0.004604239, 0.004594994, 0.004550032, 0.004519258, 0.004519266, 0.004519258, 0.004518796, 0.00451718", \
                        "0.00459997, 0.004599972, 0.004599973, 0.004599972, 0.004599955, 0.004599697, 0.004598565, 0.004587056, 0.004557974, 0.004513565, 0.004513574, 0.004513585, 0.004513488" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0826738, 0.08948889, 0.0963058, 0.1120579, 0.1278099, 0.1641678, 0.200498, 0.28439, 0.3682596, 0.56198, 0.7556841, 1.203149, 1.650608", \
                        "0.0827034, 0.08952633, 0.09633937, 0.1120998, 0.1278457, 0.1642028, 0.2005319, 0.2844225, 0.3682913, 0.5620112, 0.7557148, 1.203179, 1.650638", \
                        "0.0827064, 0.08953118, 0.09634822, 0.1121275, 0.127897, 0.1642369, 0.2005729, 0.2844624, 0.3683293, 0.5620481, 0.7557511, 1.203215, 1.650673", \
                        "0.08271958, 0.08954143, 0.09636033, 0.1121201, 0.1278972, 0.1642875, 0.2006173, 0.2845043, 0.3683663, 0.5620837, 0.755786, 1.203252, 1.650709", \
                        "0.08504751, 0.09150089, 0.09798123, 0.1131064, 0.1284073, 0.1643324, 0.2005374, 0.2845463, 0.3684552, 0.5622187, 0.7559611, 1.203413, 1.650875", \
                        "0.1027052, 0.1083599, 0.1139305, 0.1271559, 0.1407738, 0.1733397, 0.2068724, 0.2868441, 0.3688563, 0.5622726, 0.7560421, 1.203623, 1.651204", \
                        "0.149736, 0.155996, 0.1621817, 0.176131, 0.1897531, 0.2203906, 0.2503886, 0.3194514, 0.3929025, 0.5721544, 0.759007, 1.203741, 1.651277", \
                        "0.2011221, 0.208115, 0.2149895, 0.230311, 0.2450508, 0.2776758, 0.3089894, 0.3786755, 0.446597, 0.6095028, 0.7841777, 1.209937, 1.651494", \
                        "0.2496095, 0.257396, 0.2649467, 0.2817343, 0.2977531, 0.3326583, 0.3656882, 0.4380214, 0.5074511, 0.6635754, 0.8266013, 1.232963, 1.660892" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
