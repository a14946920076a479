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
                        "0.09013356, 0.09142736, 0.09266976, 0.09538249, 0.09792058, 0.1033172, 0.1082354, 0.1187489, 0.128506, 0.1497366, 0.1701934, 0.2166398, 0.2628342", \
                        "0.09632887, 0.09761812, 0.09885797, 0.1015639, 0.1040961, 0.1094859, 0.11444, 0.1249274, 0.1345879, 0.1558196, 0.1762756, 0.2227219, 0.2689149", \
                        "0.1029734, 0.1042615, 0.1054989, 0.1082025, 0.110734, 0.1161205, 0.1210742, 0.1315603, 0.1412942, 0.1623814, 0.18284, 0.2292857, 0.2754783", \
                        "0.1350403, 0.1363282, 0.1375665, 0.1402738, 0.1428106, 0.148213, 0.1531809, 0.1636903, 0.173439, 0.1946434, 0.2150681, 0.2614407, 0.3074718", \
                        "0.2016771, 0.203138, 0.2045354, 0.2075625, 0.210367, 0.2162485, 0.2215754, 0.232662, 0.2427741, 0.2643003, 0.284805, 0.3311577, 0.3772136", \
                        "0.3131157, 0.3149872, 0.3167721, 0.3206215, 0.3241533, 0.331433, 0.3378387, 0.3506205, 0.3618043, 0.384858, 0.4061685, 0.4532716, 0.4996343", \
                        "0.4154179, 0.4175925, 0.4196699, 0.424151, 0.4282653, 0.4367329, 0.4441508, 0.4587685, 0.4712272, 0.4959405, 0.5180613, 0.5657955, 0.6121517", \
                        "0.5065761, 0.5089722, 0.5112559, 0.516189, 0.5207208, 0.5300534, 0.5382316, 0.5542953, 0.5678875, 0.5942853, 0.6172709, 0.6657905, 0.7122923" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09552215, 0.1011844, 0.1067693, 0.1194299, 0.1318312, 0.159826, 0.1872647, 0.2496406, 0.3113847, 0.4531858, 0.5945742, 0.9207708, 1.246788", \
                        "0.09763934, 0.1032797, 0.1088626, 0.1215729, 0.1340773, 0.1623736, 0.1901192, 0.2530498, 0.315154, 0.457417, 0.599035, 0.9254654, 1.251579", \
                        "0.09990464, 0.1055157, 0.1110775, 0.1237696, 0.1362826, 0.1646765, 0.1925615, 0.2558305, 0.3182112, 0.4608728, 0.6027165, 0.9293986, 1.255623", \
                        "0.1016383, 0.107209, 0.1128431, 0.1253568, 0.1378638, 0.1662891, 0.1942278, 0.2576846, 0.3202551, 0.4632379, 0.6052725, 0.9321899, 1.258526", \
                        "0.1070979, 0.1125041, 0.1179431, 0.1303732, 0.1426869, 0.1708655, 0.1989166, 0.2622923, 0.3251209, 0.4685898, 0.6109291, 0.9385825, 1.265315", \
                        "0.1100132, 0.115332, 0.1206381, 0.1327542, 0.1449004, 0.1727979, 0.2005002, 0.2638983, 0.326649, 0.470419, 0.6132881, 0.9411816, 1.26813", \
                        "0.09894469, 0.104119, 0.109283, 0.1212005, 0.1330912, 0.1604663, 0.1876297, 0.2504572, 0.3129981, 0.4567187, 0.5996195, 0.928296, 1.255369", \
                        "0.0731496, 0.07822873, 0.08330285, 0.09503436, 0.106764, 0.1338318, 0.1608695, 0.2230115, 0.2852226, 0.4284753, 0.5713306, 0.900093, 1.227505", \
                        "0.0403313, 0.04534931, 0.05036755, 0.06196307, 0.07356588, 0.100422, 0.1272854, 0.1893075, 0.2510129, 0.393942, 0.5365887, 0.8651381, 1.192744" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0216853, 0.02264692, 0.02359887, 0.02576995, 0.02791189, 0.03276331, 0.03752693, 0.04835877, 0.05912487, 0.08418029, 0.1096421, 0.1695641, 0.2302449", \
                        "0.02168627, 0.02264881, 0.0235969, 0.02578143, 0.02792608, 0.03278001, 0.03759726, 0.0484147, 0.05918481, 0.08423255, 0.1096879, 0.1695975, 0.2302751", \
                        "0.02169752, 0.02265681, 0.02361472, 0.02579139, 0.0279316, 0.03278642, 0.03755806, 0.04840969, 0.05927156, 0.0842985, 0.1097461, 0.1696459, 0.2303159", \
                        "0.02171089, 0.02267608, 0.02362861, 0.02580473, 0.02794743, 0.03280338, 0.03757146, 0.04841637, 0.05917973, 0.08437277, 0.1097866, 0.1696796, 0.2303505", \
                        "0.02186467, 0.02282134, 0.0237697, 0.02593776, 0.02806636, 0.03289847, 0.03764146, 0.04846531, 0.05921896, 0.08428059, 0.1097837, 0.1697391, 0.2305559", \
                        "0.02664244, 0.02752168, 0.02838196, 0.03036481, 0.03231994, 0.03680066, 0.04126051, 0.05149792, 0.06176056, 0.08598289, 0.1109133, 0.1701824, 0.2306212", \
                        "0.03733205, 0.03828732, 0.03921711, 0.04126415, 0.04322761, 0.0475124, 0.05163167, 0.06100797, 0.07049727, 0.09320113, 0.1169561, 0.1744784, 0.2337798", \
                        "0.04609698, 0.04717226, 0.04820657, 0.0504734, 0.05261648, 0.05719465, 0.06144785, 0.07067467, 0.07965772, 0.1009353, 0.1233298, 0.1784944, 0.236629", \
                        "0.05282263, 0.05397909, 0.05509849, 0.05755162, 0.05984792, 0.06473534, 0.06922527, 0.07870722, 0.08760657, 0.1080995, 0.1295051, 0.1827148, 0.2394744" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002460778, 0.002460968, 0.002461138, 0.002461458, 0.002461741, 0.002462216, 0.002462539, 0.002462993, 0.002463253, 0.002463569, 0.002463727, 0.002463901, 0.002463982", \
                        "0.002534367, 0.002534219, 0.002534068, 0.002533714, 0.002533351, 0.002532471, 0.002527465, 0.002527614, 0.002527702, 0.002527814, 0.002527872, 0.002527937, 0.002527967", \
                        "0.00256182, 0.002561721, 0.002561628, 0.002561403, 0.002561176, 0.00256064, 0.002560078, 0.002558783, 0.002552901, 0.00255296, 0.002552991, 0.002553027, 0.002553044", \
                        "0.002575281, 0.002575208, 0.002575132, 0.002574964, 0.002574796, 0.0025744, 0.002574006, 0.002573109, 0.002572104, 0.002565396, 0.002565416, 0.002565439, 0.00256545", \
                        "0.002597826, 0.002597795, 0.002597762, 0.002597676, 0.002597603, 0.002597413, 0.002597243, 0.002596804, 0.002596382, 0.002595379, 0.002594352, 0.00259193, 0.002586349", \
                        "0.002610111, 0.002610089, 0.002610074, 0.002610035, 0.00261, 0.002609918, 0.002609837, 0.002609649, 0.002609943, 0.002609038, 0.002608595, 0.002607538, 0.002606445", \
                        "0.002616707, 0.0026167, 0.002616691, 0.00261667, 0.002616654, 0.002616614, 0.002616581, 0.002616505, 0.002616427, 0.002616245, 0.00261606, 0.002615608, 0.002615133", \
                        "0.002619538, 0.00261953, 0.002619526, 0.002619513, 0.002619705, 0.002619477, 0.002619455, 0.002619409, 0.002619363, 0.002619258, 0.002619148, 0.002618883, 0.002618599", \
                        "0.00262089, 0.002620887, 0.002620883, 0.002620874, 0.002620863, 0.002620844, 0.00262083, 0.002620794, 0.002620763, 0.002620689, 0.002620614, 0.002620718, 0.00262023" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002086303, 0.002086543, 0.002086779, 0.002087299, 0.002087782, 0.002088749, 0.002089539, 0.002090869, 0.002091758, 0.002092948, 0.002093602, 0.002094372, 0.002094748", \
                        "0.00214118, 0.002141077, 0.002140988, 0.002145352, 0.002140722, 0.002140598, 0.002140581, 0.002140707, 0.002140894, 0.00214129, 0.002141582, 0.002141996, 0.002142222", \
                        "0.002185841, 0.002185681, 0.002185532, 0.00218523, 0.002184976, 0.002184524, 0.002184205, 0.002183768, 0.002183554, 0.00218338, 0.002183356, 0.002183407, 0.00218347", \
                        "0.002222887, 0.002222737, 0.002222314, 0.002221442, 0.002221388, 0.002220051, 0.002219658, 0.00221904, 0.002218662, 0.002218209, 0.002218006, 0.002217827, 0.002217772", \
                        "0.002337418, 0.002336655, 0.002337056, 0.002336155, 0.002335979, 0.0023353, 0.002337942, 0.002332871, 0.002332573, 0.002329512, 0.002329243, 0.002328722, 0.002328457", \
                        "0.002478335, 0.002478165, 0.002477977, 0.002476529, 0.002476333, 0.002475997, 0.002475673, 0.00247479, 0.00247421, 0.002472685, 0.002471368, 0.002472927, 0.002472405", \
                        "0.002700481, 0.002700363, 0.002700244, 0.002700289, 0.002699727, 0.00269917, 0.002697842, 0.002697194, 0.002696775, 0.002695761, 0.002694953, 0.002693453, 0.00269203", \
                        "0.002891883, 0.002891986, 0.00289215, 0.002892341, 0.002892443, 0.002892418, 0.002892272, 0.002890154, 0.002890145, 0.00288954, 0.002889009, 0.002887471, 0.00288593", \
                        "0.00304315, 0.003044912, 0.003046421, 0.003049182, 0.00305124, 0.0030543, 0.003056039, 0.003057667, 0.003055333, 0.003056093, 0.003055651, 0.003054101, 0.003052431" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002238265, 0.002238323, 0.002238378, 0.002238515, 0.0022386, 0.002238775, 0.0022389, 0.002239094, 0.00223925, 0.002239448, 0.002239554, 0.002239675, 0.002239732", \
                        "0.002264447, 0.002264294, 0.002264171, 0.002263971, 0.002263856, 0.002263793, 0.002265032, 0.002264756, 0.002264626, 0.002264496, 0.002264438, 0.002264386, 0.002264363", \
                        "0.00231593, 0.002315413, 0.002314996, 0.002314229, 0.002313636, 0.002312747, 0.00231221, 0.002311672, 0.002312921, 0.002312311, 0.002312015, 0.002311698, 0.002311554", \
                        "0.002372089, 0.002371386, 0.002370763, 0.00236957, 0.002368632, 0.002367107, 0.00236614, 0.00236491, 0.00236433, 0.002365314, 0.002364799, 0.002364236, 0.002363976", \
                        "0.002607771, 0.002607318, 0.00260687, 0.002605886, 0.002604993, 0.002603294, 0.002602009, 0.002600067, 0.002598913, 0.002597437, 0.002596758, 0.002596317, 0.002597216", \
                        "0.00292322, 0.002922355, 0.002922168, 0.002924745, 0.002931664, 0.002959148, 0.002984649, 0.003009294, 0.003022117, 0.003037824, 0.003045754, 0.003054357, 0.003058107", \
                        "0.003180332, 0.00318032, 0.003180306, 0.003180271, 0.003180227, 0.003180087, 0.003179876, 0.003178982, 0.003177127, 0.003167191, 0.003153014, 0.003147096, 0.003165668", \
                        "0.003182545, 0.003182547, 0.003182549, 0.003182553, 0.003182557, 0.003182565, 0.003182571, 0.003182584, 0.003182594, 0.003182598, 0.003182451, 0.003179638, 0.003172486", \
                        "0.003182645, 0.003182646, 0.003182648, 0.00318265, 0.003182654, 0.00318266, 0.003182664, 0.003182675, 0.003182683, 0.003182703, 0.003182722, 0.003182701, 0.003182123" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002784113, 0.002782717, 0.002781421, 0.002778759, 0.00277649, 0.002772369, 0.002769322, 0.002764641, 0.002761789, 0.002758202, 0.002756352, 0.002754283, 0.002753312", \
                        "0.003294316, 0.003292667, 0.003291167, 0.003288429, 0.003285735, 0.003281487, 0.003278505, 0.003274154, 0.003271599, 0.003268508, 0.00326705, 0.00326503, 0.003264081", \
                        "0.003564735, 0.003565315, 0.00356582, 0.003566767, 0.003567494, 0.003568655, 0.003569394, 0.003570333, 0.003570783, 0.003571185, 0.003571298, 0.003571322, 0.003571301", \
                        "0.003549984, 0.003550022, 0.003551314, 0.003552266, 0.003552284, 0.00355394, 0.003554838, 0.003556128, 0.00355687, 0.003557742, 0.003558148, 0.003558542, 0.003558696", \
                        "0.003451519, 0.003452563, 0.003452464, 0.003453799, 0.00345423, 0.003455208, 0.003456784, 0.003457401, 0.003457226, 0.003457625, 0.00345695, 0.003457674, 0.003458031", \
                        "0.003322536, 0.00332224, 0.003321954, 0.003321207, 0.003320803, 0.003321117, 0.003322325, 0.003323528, 0.003323993, 0.003324898, 0.003325339, 0.003326448, 0.003319886", \
                        "0.003104575, 0.003104638, 0.003104706, 0.003104842, 0.003104961, 0.003105157, 0.003105358, 0.003105128, 0.003104927, 0.003106084, 0.003106693, 0.00310738, 0.003107885", \
                        "0.002913972, 0.00291384, 0.00291365, 0.002913386, 0.002913215, 0.002913072, 0.002913045, 0.002914054, 0.002913827, 0.002913699, 0.002913871, 0.002915217, 0.002916248", \
                        "0.002763076, 0.002761292, 0.002759761, 0.002756954, 0.002754846, 0.002751664, 0.00274981, 0.002747899, 0.002749308, 0.002748222, 0.002748237, 0.002749303, 0.002750739" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0827019, 0.08952422, 0.09634334, 0.1120927, 0.1278321, 0.1641755, 0.2005019, 0.2843914, 0.36826, 0.56198, 0.7556842, 1.203149, 1.650608", \
                        "0.08273698, 0.08955698, 0.09637489, 0.1121253, 0.1278658, 0.1642094, 0.2005346, 0.2844228, 0.3682919, 0.5620111, 0.7557145, 1.20318, 1.650638", \
                        "0.08277266, 0.08959181, 0.09641564, 0.1121737, 0.1279136, 0.1642526, 0.2005746, 0.2844622, 0.3683303, 0.5620471, 0.7557512, 1.203216, 1.650672", \
                        "0.08281507, 0.0896414, 0.09646094, 0.1122115, 0.1279517, 0.164283, 0.2006115, 0.2845038, 0.3683696, 0.5620852, 0.7557839, 1.203252, 1.650708", \
                        "0.08313108, 0.08990931, 0.09673736, 0.1124386, 0.1281363, 0.1643907, 0.2005348, 0.2845736, 0.3684522, 0.5622359, 0.7559741, 1.203422, 1.650871", \
                        "0.08321749, 0.09006514, 0.09689884, 0.1127801, 0.1284997, 0.1649141, 0.2011618, 0.2849666, 0.3687443, 0.5623297, 0.7560356, 1.203592, 1.651214", \
                        "0.08362065, 0.09041586, 0.09719899, 0.1129394, 0.1286837, 0.1650203, 0.201493, 0.2854016, 0.3692452, 0.5629595, 0.7565451, 1.203944, 1.651335", \
                        "0.08481818, 0.09143843, 0.09808275, 0.1136005, 0.1292188, 0.1654358, 0.2017297, 0.2858379, 0.3695541, 0.5633156, 0.7570063, 1.204378, 1.651801", \
                        "0.08710768, 0.09341516, 0.0998156, 0.1148744, 0.1301832, 0.1660633, 0.2022004, 0.285958, 0.3701352, 0.5636551, 0.7572938, 1.204656, 1.652108" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07659363, 0.07768517, 0.07875189, 0.08113549, 0.08342695, 0.08845636, 0.09321567, 0.1035451, 0.113294, 0.1346781, 0.1553039, 0.2019864, 0.2482856", \
                        "0.08108784, 0.08217667, 0.08324097, 0.08561961, 0.08790611, 0.09292364, 0.09767263, 0.1079543, 0.117705, 0.1390924, 0.1597207, 0.206405, 0.2527048", \
                        "0.08756618, 0.08865488, 0.0897192, 0.09209746, 0.09438356, 0.09940137, 0.1041498, 0.1144551, 0.124101, 0.1454926, 0.1661221, 0.2128095, 0.2591089", \
                        "0.09441293, 0.09550192, 0.09656615, 0.09894452, 0.1012304, 0.1062482, 0.1109959, 0.1213017, 0.131028, 0.1522654, 0.1728995, 0.2195857, 0.2658876", \
                        "0.1266717, 0.1277657, 0.1288341, 0.1312196, 0.1335118, 0.138539, 0.1432945, 0.1536093, 0.1633439, 0.1846917, 0.2052829, 0.2518866, 0.2980083", \
                        "0.186684, 0.187919, 0.1891162, 0.1917586, 0.1942638, 0.1996735, 0.2047162, 0.2155055, 0.2255671, 0.2473952, 0.2682207, 0.3150117, 0.3612664", \
                        "0.2866847, 0.2882386, 0.2897356, 0.2930023, 0.2960522, 0.3024815, 0.3083034, 0.3203394, 0.3312284, 0.3542401, 0.3757772, 0.4234008, 0.4700292", \
                        "0.3805858, 0.3823991, 0.3841406, 0.3879356, 0.3914638, 0.3988517, 0.4054607, 0.4188673, 0.4306965, 0.4550371, 0.4773395, 0.525821, 0.5727507", \
                        "0.4660049, 0.4680185, 0.4699474, 0.4741426, 0.4780345, 0.4861645, 0.4934084, 0.5079706, 0.5206515, 0.546247, 0.5692786, 0.6186179, 0.6659014" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07742469, 0.08239052, 0.0873545, 0.09881729, 0.1102755, 0.1367343, 0.1631844, 0.2242728, 0.2853506, 0.4264357, 0.5675133, 0.8934143, 1.219313", \
                        "0.08371064, 0.08867754, 0.09364114, 0.1051037, 0.1165615, 0.1430194, 0.1694699, 0.2305581, 0.2916357, 0.4327205, 0.573798, 0.8996988, 1.225597", \
                        "0.09056312, 0.09553293, 0.1004942, 0.1119567, 0.1234148, 0.1498715, 0.1763193, 0.2374079, 0.2984853, 0.4395688, 0.5806467, 0.906547, 1.232445", \
                        "0.09702103, 0.1019824, 0.1069428, 0.1183941, 0.1298424, 0.1562919, 0.1827405, 0.2438274, 0.3049038, 0.4459869, 0.5870635, 0.9129641, 1.238862", \
                        "0.1247785, 0.1297481, 0.1347119, 0.1461727, 0.157632, 0.1840858, 0.2106644, 0.2715855, 0.3326297, 0.4736375, 0.6146633, 0.9405648, 1.266463", \
                        "0.1801411, 0.1860933, 0.1920048, 0.2052, 0.2178748, 0.2456512, 0.2722357, 0.3334527, 0.3945785, 0.5356754, 0.6767142, 1.002473, 1.328195", \
                        "0.2748365, 0.2836863, 0.2921922, 0.3106244, 0.3280334, 0.3650198, 0.3988708, 0.4698876, 0.534896, 0.6769902, 0.8183751, 1.144493, 1.470381", \
                        "0.3556485, 0.367592, 0.3790304, 0.4037776, 0.4263927, 0.4740209, 0.5165154, 0.602756, 0.6791821, 0.8364811, 0.980237, 1.307282, 1.633553", \
                        "0.4197204, 0.4345232, 0.448661, 0.4791596, 0.5068248, 0.564737, 0.6156922, 0.7172036, 0.8050458, 0.9812461, 1.137644, 1.469193, 1.796119" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01852422, 0.01960687, 0.02067301, 0.02309159, 0.02545062, 0.03072431, 0.03582981, 0.04725127, 0.05842261, 0.08402046, 0.109719, 0.1697625, 0.2304006", \
                        "0.01851383, 0.01959755, 0.02066926, 0.02308474, 0.02545012, 0.03073096, 0.0358476, 0.04730484, 0.05847316, 0.08406056, 0.1097573, 0.169798, 0.2304306", \
                        "0.01851398, 0.01959783, 0.02066632, 0.02309012, 0.02544816, 0.03073398, 0.03584828, 0.04728844, 0.05854347, 0.08412726, 0.1098156, 0.1698428, 0.230472", \
                        "0.018511, 0.01959867, 0.02066876, 0.02308986, 0.02545039, 0.03072886, 0.03584873, 0.04728663, 0.05847803, 0.08415972, 0.1098634, 0.1698879, 0.2305134", \
                        "0.01863271, 0.0197082, 0.02077437, 0.02318343, 0.0255322, 0.03079487, 0.03589918, 0.04732353, 0.05850382, 0.08412717, 0.1098513, 0.1699258, 0.2306966", \
                        "0.02140514, 0.02243929, 0.02345383, 0.02575832, 0.02801391, 0.03308269, 0.03801866, 0.04917466, 0.06014189, 0.08538017, 0.1108182, 0.1704711, 0.2308669", \
                        "0.02746788, 0.02851021, 0.02953125, 0.03181815, 0.03402375, 0.03892382, 0.04364594, 0.05425748, 0.06474025, 0.08909354, 0.1138935, 0.172654, 0.2325526", \
                        "0.03268971, 0.03378168, 0.03484774, 0.03722082, 0.03949771, 0.04449034, 0.04923647, 0.05969756, 0.06988615, 0.0934059, 0.1174146, 0.1748298, 0.2339976", \
                        "0.03678369, 0.03791627, 0.03901982, 0.0414896, 0.04384563, 0.04897114, 0.05380396, 0.06431199, 0.07441702, 0.09747293, 0.1209021, 0.1771602, 0.2355244" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003086506, 0.003086506, 0.003086506, 0.003086507, 0.003086507, 0.003086507, 0.003086507, 0.003086508, 0.003086508, 0.003086508, 0.003086508, 0.003086508, 0.003086508", \
                        "0.003177755, 0.003177444, 0.00317715, 0.00317647, 0.00317581, 0.003174308, 0.003172886, 0.003166833, 0.003166833, 0.003166833, 0.003166833, 0.003166833, 0.003166833", \
                        "0.003209862, 0.00320966, 0.003209491, 0.003209079, 0.003208671, 0.003207778, 0.0032069, 0.003204938, 0.003196782, 0.003196782, 0.003196782, 0.003196782, 0.003196782", \
                        "0.003225528, 0.003225397, 0.003225272, 0.003225496, 0.003224691, 0.003224053, 0.003223413, 0.003222006, 0.003220636, 0.003211489, 0.003211489, 0.003211489, 0.003211489", \
                        "0.003251928, 0.003251874, 0.00325182, 0.003251682, 0.003251562, 0.003251276, 0.003251021, 0.003250389, 0.003249783, 0.003248401, 0.003247009, 0.00324375, 0.003236274", \
                        "0.003271762, 0.003270142, 0.003270095, 0.003267102, 0.003267048, 0.003266929, 0.003266815, 0.003266557, 0.003266299, 0.003265701, 0.003265099, 0.003263676, 0.003262212", \
                        "0.003291567, 0.003291501, 0.003291437, 0.003290299, 0.003290251, 0.003290145, 0.003290134, 0.003278138, 0.003278027, 0.003277778, 0.003277825, 0.003276904, 0.003276272", \
                        "0.003306592, 0.003306547, 0.003306502, 0.003306402, 0.003305419, 0.00330535, 0.003305281, 0.003305121, 0.003286612, 0.003286462, 0.003286312, 0.003285943, 0.003285561", \
                        "0.003317608, 0.003317572, 0.003317536, 0.003317456, 0.00331647, 0.003316419, 0.00331637, 0.003316252, 0.003316135, 0.003294373, 0.003294261, 0.003293997, 0.003293722" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003332698, 0.003332698, 0.003332698, 0.003332698, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697, 0.003332697", \
                        "0.003481712, 0.003481737, 0.003481758, 0.003481824, 0.003481886, 0.00348203, 0.003482156, 0.003482688, 0.003482688, 0.003482687, 0.003482687, 0.003482687, 0.003482687", \
                        "0.003624084, 0.003624092, 0.003624099, 0.00362412, 0.003624138, 0.003624179, 0.003624235, 0.003624338, 0.003624842, 0.003624842, 0.003624841, 0.003624841, 0.003624841", \
                        "0.003740219, 0.003740222, 0.003740226, 0.003740234, 0.003740244, 0.003740264, 0.003740282, 0.00374034, 0.003740406, 0.003740918, 0.003740918, 0.003740918, 0.003740918", \
                        "0.004048026, 0.004048023, 0.004048019, 0.004048011, 0.004048004, 0.004047988, 0.004047974, 0.004047941, 0.004047908, 0.004047834, 0.004047754, 0.004047515, 0.00404678", \
                        "0.004448838, 0.00443451, 0.004423085, 0.004422858, 0.00442104, 0.004419401, 0.004422156, 0.004437132, 0.004443761, 0.004446341, 0.004447225, 0.004447933, 0.004448001", \
                        "0.004615905, 0.004614381, 0.00461234, 0.0046053, 0.004594865, 0.004559845, 0.004519653, 0.004522591, 0.004522416, 0.004521003, 0.0045179, 0.004513695, 0.004519234", \
                        "0.004608774, 0.00460875, 0.004608709, 0.004608485, 0.004607979, 0.004604244, 0.00459497, 0.004549985, 0.004519259, 0.004519267, 0.004519259, 0.004518797, 0.004517179", \
                        "0.004599987, 0.004599988, 0.004599988, 0.004599987, 0.004600026, 0.004599757, 0.004598599, 0.004587047, 0.004557953, 0.004513566, 0.004513574, 0.004513586, 0.004513489" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0826738, 0.08948889, 0.0963058, 0.1120579, 0.1278099, 0.1641678, 0.200498, 0.28439, 0.3682596, 0.56198, 0.7556841, 1.203149, 1.650608", \
                        "0.08270205, 0.08952633, 0.09633937, 0.1120998, 0.1278457, 0.1642028, 0.2005319, 0.2844225, 0.3682913, 0.5620112, 0.7557148, 1.203179, 1.650638", \
                        "0.08274959, 0.08956983, 0.09639623, 0.1121347, 0.1278957, 0.1642369, 0.2005729, 0.2844624, 0.3683293, 0.5620481, 0.7557511, 1.203215, 1.650673", \
                        "0.08280538, 0.08960812, 0.09641018, 0.1121759, 0.1279368, 0.1642875, 0.2006173, 0.2845043, 0.3683663, 0.5620837, 0.755786, 1.203252, 1.650709", \
                        "0.08517443, 0.09158608, 0.09809051, 0.1131807, 0.1284799, 0.1643751, 0.2005374, 0.2845463, 0.3684552, 0.5622187, 0.7559611, 1.203413, 1.650875", \
                        "0.1027522, 0.1084905, 0.1140897, 0.1273112, 0.1408811, 0.1734321, 0.2069532, 0.2868441, 0.3688563, 0.5622726, 0.7560421, 1.203623, 1.651204", \
                        "0.1498103, 0.1560781, 0.1622239, 0.1763532, 0.1899501, 0.2205897, 0.2505232, 0.3194893, 0.3929025, 0.5721544, 0.759007, 1.203741, 1.651277", \
                        "0.2011274, 0.2082053, 0.215027, 0.230385, 0.2454088, 0.2779925, 0.3091939, 0.378796, 0.446666, 0.6095028, 0.7841777, 1.209937, 1.651494", \
                        "0.249684, 0.2574729, 0.2650243, 0.2817457, 0.2980652, 0.3328647, 0.3660087, 0.4381796, 0.5075218, 0.6635754, 0.8266013, 1.232963, 1.660892" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
