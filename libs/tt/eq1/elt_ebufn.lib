/* elt_ebufn_eq1_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_ebufn_eq1_tt") {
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
            capacitance : 0.002895773;
            fall_capacitance : 0.002895773;
            rise_capacitance : 0.002895677;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=1, fall A=0 (Z held at 1 by a DC source; largest of 2, spread 0.50% rise, 0.00% fall); creep to 50 ns +0.000% rise, -0.000% fall */
            capacitance : 0.003898963;
            fall_capacitance : 0.003898896;
            rise_capacitance : 0.003898963;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=0 TE_B=1, fall A=0 TE_B=1 (Z driven with the driver off; largest of 2, spread 43.33% rise, 49.79% fall); creep to 50 ns +2.765% rise, +0.002% fall */
            capacitance : 0.00383217;
            fall_capacitance : 0.00383217;
            rise_capacitance : 0.003515484;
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
                        "0.08604426, 0.08734876, 0.08860146, 0.09133355, 0.09388794, 0.09931568, 0.1043002, 0.1148436, 0.1246279, 0.1459233, 0.1664501, 0.2130669, 0.259436", \
                        "0.09005966, 0.09135461, 0.09259893, 0.09531554, 0.09785704, 0.1032632, 0.1081906, 0.1187276, 0.1285099, 0.1498043, 0.1703305, 0.2169462, 0.2633142", \
                        "0.0962565, 0.09754727, 0.09878865, 0.1014984, 0.1040345, 0.1094337, 0.1143975, 0.1249079, 0.1345938, 0.1558893, 0.1764148, 0.22303, 0.2693972", \
                        "0.1029016, 0.1041917, 0.1054307, 0.1081377, 0.1106731, 0.116069, 0.1210323, 0.1315415, 0.1413004, 0.1624523, 0.1829796, 0.2295953, 0.2759607", \
                        "0.1349679, 0.1362574, 0.1374975, 0.1402086, 0.1427494, 0.1481614, 0.153139, 0.1636718, 0.1734453, 0.1947132, 0.2152081, 0.2617493, 0.3079541", \
                        "0.201566, 0.2030299, 0.2044298, 0.2074598, 0.2102676, 0.2161599, 0.2214967, 0.2326066, 0.2427442, 0.2643336, 0.2849065, 0.3314275, 0.3776571", \
                        "0.3129217, 0.3147957, 0.3165834, 0.3204358, 0.3239731, 0.3312605, 0.3376742, 0.350476, 0.3616801, 0.3847907, 0.4061642, 0.4534308, 0.4999646", \
                        "0.4151378, 0.4173151, 0.4193954, 0.4238801, 0.4279994, 0.4364754, 0.4439053, 0.4585423, 0.471019, 0.4957782, 0.5179565, 0.5658417, 0.6123641", \
                        "0.5062131, 0.5086095, 0.5108976, 0.515838, 0.5203763, 0.5297187, 0.537907, 0.553994, 0.5676032, 0.5940406, 0.6170766, 0.6657411, 0.712404" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09544696, 0.101107, 0.1066894, 0.119345, 0.131742, 0.1597288, 0.187162, 0.2495299, 0.3112694, 0.4530653, 0.5944514, 0.9206456, 1.246662", \
                        "0.09757586, 0.1032143, 0.1087952, 0.1215019, 0.134002, 0.1622905, 0.1900297, 0.2529501, 0.315048, 0.457303, 0.598917, 0.9253432, 1.251455", \
                        "0.09984986, 0.1054594, 0.1110195, 0.1237084, 0.1362183, 0.1646055, 0.1924846, 0.2557429, 0.3181163, 0.4607679, 0.6026062, 0.9292824, 1.255505", \
                        "0.1015934, 0.1071586, 0.1127928, 0.1253028, 0.1378116, 0.1662302, 0.1941632, 0.257609, 0.3201714, 0.4631422, 0.6051705, 0.9320805, 1.258414", \
                        "0.1070724, 0.1124786, 0.1179155, 0.130344, 0.1426555, 0.1708304, 0.1988788, 0.2622457, 0.3250665, 0.4685217, 0.6108564, 0.9385001, 1.265228", \
                        "0.1100238, 0.1153438, 0.1206482, 0.1327632, 0.1449081, 0.1728036, 0.2005034, 0.2638969, 0.3266402, 0.4703996, 0.6132611, 0.9411435, 1.268089", \
                        "0.0990256, 0.1042, 0.1093625, 0.1212788, 0.1331694, 0.1605448, 0.1877055, 0.2505309, 0.3130685, 0.4567829, 0.599676, 0.9283419, 1.255411", \
                        "0.07330796, 0.07838569, 0.08345897, 0.09518902, 0.1069194, 0.1339854, 0.1610232, 0.2231642, 0.2853718, 0.4286206, 0.5714683, 0.9002252, 1.227636", \
                        "0.04056245, 0.04558424, 0.05059863, 0.06219512, 0.07379886, 0.1006534, 0.1275166, 0.1895369, 0.2512395, 0.394165, 0.536807, 0.8653504, 1.192944" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.02168746, 0.02265301, 0.02360834, 0.02578468, 0.02793498, 0.03280301, 0.03758278, 0.04845498, 0.05926276, 0.08441972, 0.1099872, 0.1701512, 0.2310697", \
                        "0.02169091, 0.02265244, 0.02360882, 0.02579806, 0.0279488, 0.03281551, 0.03765265, 0.04851267, 0.05932378, 0.08447162, 0.1100313, 0.1701865, 0.2311011", \
                        "0.02170052, 0.02266158, 0.02362317, 0.02580757, 0.02795084, 0.03282476, 0.03760882, 0.0485028, 0.05940977, 0.08453641, 0.1100903, 0.170231, 0.2311384", \
                        "0.02171141, 0.02268237, 0.02363921, 0.02581992, 0.02797148, 0.03283911, 0.03762546, 0.04850635, 0.0593236, 0.08461675, 0.1101408, 0.170272, 0.2311714", \
                        "0.02187101, 0.02282889, 0.02378048, 0.0259533, 0.02808666, 0.03293904, 0.03769557, 0.04856126, 0.05935661, 0.0845211, 0.1101161, 0.170331, 0.2313555", \
                        "0.02664205, 0.02752996, 0.0283985, 0.03038185, 0.03234452, 0.0368369, 0.04132355, 0.05159229, 0.06189573, 0.0862345, 0.1112501, 0.170767, 0.2314435", \
                        "0.037331, 0.0382877, 0.03921492, 0.04127376, 0.04323904, 0.04753136, 0.05166475, 0.06106899, 0.07059745, 0.09340146, 0.1172803, 0.1750415, 0.2346033", \
                        "0.04609025, 0.04716737, 0.04820428, 0.05048493, 0.05262905, 0.05722092, 0.0614787, 0.07072926, 0.07974971, 0.101114, 0.1236046, 0.1790653, 0.2374014", \
                        "0.05281275, 0.05397341, 0.05509848, 0.0575544, 0.05986264, 0.06476842, 0.06925366, 0.07874627, 0.08768555, 0.1082568, 0.1297505, 0.1832181, 0.2402493" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002453545, 0.002453736, 0.002453905, 0.002454225, 0.002454507, 0.002454982, 0.002455304, 0.002455758, 0.002456018, 0.002456332, 0.00245649, 0.002456664, 0.002456745", \
                        "0.002526891, 0.002526742, 0.002526592, 0.002526237, 0.002525873, 0.002524993, 0.002520009, 0.002520157, 0.002520245, 0.002520357, 0.002520414, 0.002520479, 0.00252051", \
                        "0.002554263, 0.002554162, 0.00255407, 0.002553845, 0.002553616, 0.002553082, 0.002552517, 0.00255122, 0.002545367, 0.002545426, 0.002545457, 0.002545492, 0.002545509", \
                        "0.002567684, 0.002567612, 0.002567536, 0.002567368, 0.002567198, 0.002566801, 0.002566408, 0.002565462, 0.002564502, 0.002557826, 0.002557846, 0.002557869, 0.00255788", \
                        "0.002590169, 0.002590138, 0.002590105, 0.002590018, 0.002589945, 0.002589755, 0.002589586, 0.002589145, 0.002588723, 0.002588391, 0.00258669, 0.002584264, 0.002578722", \
                        "0.002602425, 0.002602403, 0.002602388, 0.002602348, 0.002602313, 0.002602231, 0.002602151, 0.002601963, 0.002601782, 0.002601351, 0.002600907, 0.002599849, 0.002598754", \
                        "0.002609011, 0.002609004, 0.002608995, 0.002608975, 0.002608958, 0.002608919, 0.002608885, 0.002608809, 0.002608731, 0.002608548, 0.002608362, 0.002607905, 0.002607426", \
                        "0.002611839, 0.002611831, 0.002611827, 0.002611835, 0.002611802, 0.002611778, 0.002611756, 0.00261171, 0.002611664, 0.002611559, 0.002611448, 0.002611183, 0.002610898", \
                        "0.00261319, 0.002613187, 0.002613182, 0.002613174, 0.002613163, 0.002613144, 0.002613129, 0.002613094, 0.002613062, 0.002612988, 0.002612913, 0.002613233, 0.002612528" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002081364, 0.002081604, 0.00208184, 0.00208236, 0.002082843, 0.002083809, 0.002084598, 0.002085923, 0.002086809, 0.002087994, 0.002088646, 0.002089411, 0.002089786", \
                        "0.002136128, 0.002136026, 0.002135938, 0.002140293, 0.002135674, 0.002135553, 0.002135538, 0.002135665, 0.002135853, 0.002136249, 0.00213654, 0.002136953, 0.002137178", \
                        "0.002180694, 0.002180534, 0.002180386, 0.002180086, 0.002179833, 0.002179383, 0.002179066, 0.002178633, 0.002178421, 0.00217825, 0.002178226, 0.002178278, 0.002178342", \
                        "0.002217649, 0.002217501, 0.002217081, 0.002216212, 0.002216156, 0.002214826, 0.002214436, 0.002213821, 0.002213445, 0.002212997, 0.002212795, 0.002212619, 0.002212564", \
                        "0.002331859, 0.002331093, 0.002331491, 0.002330592, 0.002330424, 0.002329737, 0.002332376, 0.002327323, 0.00232703, 0.002323978, 0.002323691, 0.002323173, 0.002322911", \
                        "0.002472169, 0.002471999, 0.002471812, 0.002470368, 0.002470174, 0.002469838, 0.002469516, 0.002468633, 0.002468055, 0.002466529, 0.002465234, 0.002466788, 0.002466276", \
                        "0.002693264, 0.002693146, 0.002693028, 0.002692993, 0.002692514, 0.002691958, 0.002690635, 0.00268999, 0.002689572, 0.002688563, 0.002687759, 0.00268626, 0.00268485", \
                        "0.002883594, 0.002883761, 0.002883892, 0.002884107, 0.002884172, 0.002884143, 0.002883996, 0.002881889, 0.002881873, 0.002881277, 0.002880741, 0.002879217, 0.002877683", \
                        "0.00303422, 0.003035956, 0.003037445, 0.00304016, 0.003042182, 0.00304519, 0.003046903, 0.003048531, 0.003046274, 0.003047069, 0.003046659, 0.003045139, 0.003043439" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002232805, 0.002232861, 0.002232915, 0.00223305, 0.002233135, 0.002233307, 0.00223343, 0.002233623, 0.002233778, 0.002233974, 0.002234079, 0.002234198, 0.002234255", \
                        "0.002259024, 0.002258872, 0.002258746, 0.002258545, 0.002258429, 0.002258366, 0.002259594, 0.002259316, 0.002259185, 0.002259054, 0.002258996, 0.002258942, 0.00225892", \
                        "0.002310465, 0.002309949, 0.002309531, 0.002308762, 0.002308165, 0.00230728, 0.002306749, 0.002306202, 0.002307441, 0.002306831, 0.002306535, 0.002306217, 0.002306073", \
                        "0.002366565, 0.002365861, 0.002365239, 0.002364046, 0.002363109, 0.002361585, 0.002360619, 0.002359385, 0.002358805, 0.00235978, 0.002359265, 0.002358702, 0.002358442", \
                        "0.002601819, 0.002601373, 0.002600931, 0.002599958, 0.002599073, 0.002597388, 0.002596113, 0.002594183, 0.002593035, 0.002591567, 0.002590899, 0.002590457, 0.002591344", \
                        "0.002917198, 0.002916297, 0.002916067, 0.002918531, 0.002925327, 0.002952595, 0.002978134, 0.003002785, 0.003015562, 0.003031205, 0.003039095, 0.00304766, 0.003051403", \
                        "0.003172339, 0.003172327, 0.003172314, 0.003172278, 0.003172235, 0.003172096, 0.003171888, 0.003171001, 0.003169153, 0.003159236, 0.003145109, 0.003139378, 0.00315782", \
                        "0.003174503, 0.003174506, 0.003174507, 0.003174512, 0.003174515, 0.003174523, 0.00317453, 0.003174542, 0.003174553, 0.003174556, 0.003174409, 0.003171582, 0.003164436", \
                        "0.0031746, 0.003174601, 0.003174603, 0.003174606, 0.003174609, 0.003174615, 0.003174619, 0.00317463, 0.003174639, 0.003174658, 0.003174677, 0.003174655, 0.00317407" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002775832, 0.002774442, 0.00277315, 0.002770499, 0.002768239, 0.002764139, 0.002761107, 0.002756453, 0.002753619, 0.002750057, 0.00274822, 0.002746166, 0.002745203", \
                        "0.003283479, 0.003281829, 0.00328033, 0.003277586, 0.003274899, 0.003270653, 0.003267673, 0.003263326, 0.003260776, 0.003257695, 0.003256245, 0.003254223, 0.003253277", \
                        "0.003554143, 0.00355472, 0.003555223, 0.003556166, 0.003556889, 0.003558044, 0.003558778, 0.00355971, 0.003560156, 0.003560553, 0.003560664, 0.003560686, 0.003560664", \
                        "0.003539575, 0.003539602, 0.003540894, 0.00354184, 0.00354187, 0.00354351, 0.003544406, 0.003545691, 0.003546429, 0.003547297, 0.0035477, 0.003548092, 0.003548244", \
                        "0.00344137, 0.003442418, 0.003442321, 0.003443655, 0.003444077, 0.003445063, 0.003446634, 0.003447247, 0.003447065, 0.003447464, 0.003446809, 0.00344753, 0.003447884", \
                        "0.003312963, 0.003312666, 0.003312366, 0.003311633, 0.003311227, 0.003311543, 0.00331275, 0.003313954, 0.003314418, 0.003315327, 0.003315747, 0.003316835, 0.0033103", \
                        "0.003096042, 0.003096107, 0.003096172, 0.00309631, 0.003096427, 0.00309662, 0.003096819, 0.003096587, 0.003096387, 0.003097541, 0.003098147, 0.003098835, 0.003099324", \
                        "0.002906508, 0.002906313, 0.002906155, 0.002905868, 0.002905734, 0.002905595, 0.00290556, 0.002906574, 0.002906351, 0.002906217, 0.002906393, 0.002907728, 0.002908753", \
                        "0.002756253, 0.002754494, 0.002752983, 0.002750223, 0.002748152, 0.002745022, 0.002743186, 0.002741284, 0.002742618, 0.002741498, 0.002741481, 0.002742518, 0.002743974" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08266034, 0.08948315, 0.09630258, 0.1120516, 0.1277913, 0.1641344, 0.2004609, 0.2843501, 0.3682191, 0.561939, 0.7556432, 1.203108, 1.650567", \
                        "0.08269468, 0.08951444, 0.09633473, 0.1120831, 0.1278237, 0.1641679, 0.200493, 0.2843813, 0.3682509, 0.56197, 0.7556737, 1.203139, 1.650597", \
                        "0.08272903, 0.08955239, 0.09637594, 0.112133, 0.1278719, 0.1642117, 0.2005341, 0.2844207, 0.3682893, 0.5620058, 0.7557103, 1.203174, 1.650631", \
                        "0.08277405, 0.08960036, 0.09641948, 0.1121703, 0.1279097, 0.1642402, 0.2005715, 0.2844632, 0.3683282, 0.5620445, 0.7557435, 1.203211, 1.650667", \
                        "0.08309057, 0.0898664, 0.09669608, 0.1123976, 0.1280946, 0.1643486, 0.2004934, 0.2845327, 0.3684104, 0.562195, 0.7559332, 1.203381, 1.65083", \
                        "0.08317836, 0.0900251, 0.09685631, 0.1127388, 0.1284591, 0.1648728, 0.2011203, 0.2849254, 0.3687037, 0.5622891, 0.7559943, 1.203551, 1.651172", \
                        "0.08357607, 0.09037125, 0.09716455, 0.1128845, 0.1286385, 0.1649837, 0.201454, 0.2853597, 0.3692057, 0.5629185, 0.7565037, 1.203903, 1.651294", \
                        "0.08478794, 0.09139986, 0.09804356, 0.1135535, 0.1291783, 0.1653917, 0.2016923, 0.2857968, 0.3695101, 0.5632744, 0.7569653, 1.204337, 1.65176", \
                        "0.08708147, 0.09338364, 0.09978094, 0.1148442, 0.1301417, 0.1660325, 0.2021709, 0.2859263, 0.3700942, 0.5636162, 0.7572528, 1.204618, 1.652069" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0764941, 0.07758741, 0.07865592, 0.08104387, 0.0833397, 0.08837924, 0.09314886, 0.1035028, 0.1132773, 0.1347247, 0.1554181, 0.202267, 0.2487381", \
                        "0.08099318, 0.082084, 0.08315002, 0.08553294, 0.08782384, 0.09285162, 0.09761071, 0.107917, 0.1176934, 0.139144, 0.15984, 0.2066908, 0.2531626", \
                        "0.08747356, 0.08856413, 0.08963029, 0.09201289, 0.09430328, 0.09933104, 0.1040898, 0.1144198, 0.1240915, 0.1455463, 0.1662434, 0.213097, 0.2595689", \
                        "0.09432136, 0.09541224, 0.09647826, 0.09886098, 0.1011512, 0.106179, 0.1109371, 0.1212672, 0.1310195, 0.1523202, 0.1730221, 0.2198751, 0.2663481", \
                        "0.126573, 0.1276688, 0.1287391, 0.1311291, 0.1334258, 0.1384632, 0.1432292, 0.153569, 0.1633286, 0.1847411, 0.2053995, 0.2521689, 0.2984614", \
                        "0.1865182, 0.1877543, 0.1889537, 0.191601, 0.1941101, 0.1995298, 0.2045826, 0.2153968, 0.225484, 0.2473748, 0.2682672, 0.3152225, 0.3616487", \
                        "0.2864061, 0.2879609, 0.2894595, 0.2927304, 0.295785, 0.3022232, 0.3080531, 0.3201099, 0.3310221, 0.354092, 0.3756914, 0.4234742, 0.4702682", \
                        "0.3802028, 0.3820172, 0.3837591, 0.3875599, 0.3910938, 0.3984875, 0.4051077, 0.4185308, 0.4303801, 0.4547743, 0.4771361, 0.5257693, 0.5728608", \
                        "0.4655262, 0.467539, 0.4694702, 0.4736727, 0.4775697, 0.4857091, 0.4929588, 0.5075426, 0.5202402, 0.5458856, 0.5689729, 0.6184582, 0.6659021" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0773925, 0.08235834, 0.08732233, 0.09878513, 0.1102434, 0.1367022, 0.1631523, 0.2242407, 0.2853186, 0.4264036, 0.5674813, 0.8933822, 1.21928", \
                        "0.0836783, 0.08864537, 0.09360888, 0.1050715, 0.1165293, 0.1429873, 0.1694378, 0.230526, 0.2916036, 0.4326883, 0.5737659, 0.8996667, 1.225565", \
                        "0.09053055, 0.09550066, 0.1004617, 0.1119244, 0.1233824, 0.1498392, 0.176287, 0.2373756, 0.298453, 0.4395366, 0.5806144, 0.9065147, 1.232413", \
                        "0.09698865, 0.1019501, 0.1069104, 0.1183619, 0.1298102, 0.1562596, 0.1827082, 0.243795, 0.3048714, 0.4459545, 0.5870311, 0.9129318, 1.23883", \
                        "0.1247459, 0.1297152, 0.1346794, 0.1461398, 0.1575992, 0.1840532, 0.2106318, 0.2715529, 0.3325971, 0.4736049, 0.6146308, 0.9405323, 1.266431", \
                        "0.1801004, 0.1860536, 0.1919661, 0.2051629, 0.217839, 0.2456179, 0.272203, 0.3334199, 0.3945458, 0.5356427, 0.6766816, 1.00244, 1.328162", \
                        "0.2747775, 0.2836278, 0.2921364, 0.3105727, 0.3279845, 0.3649757, 0.3988301, 0.4698513, 0.5348622, 0.6769574, 0.8183423, 1.14446, 1.470348", \
                        "0.3555686, 0.3675133, 0.3789548, 0.4037089, 0.4263284, 0.4739649, 0.5164643, 0.6027127, 0.6791426, 0.8364465, 0.9802041, 1.307249, 1.63352", \
                        "0.4196197, 0.4344263, 0.4485683, 0.4790746, 0.506746, 0.5646684, 0.6156314, 0.7171531, 0.8050008, 0.9812077, 1.137609, 1.46916, 1.796086" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01854483, 0.01962886, 0.02069983, 0.02311975, 0.0254878, 0.03077781, 0.03589832, 0.04735747, 0.05856903, 0.08426386, 0.1100653, 0.1703475, 0.2312227", \
                        "0.0185319, 0.01962051, 0.02068991, 0.02311955, 0.02548983, 0.03078788, 0.03591683, 0.04741157, 0.05861781, 0.08430672, 0.1101052, 0.17038, 0.2312546", \
                        "0.01853067, 0.01961991, 0.02068919, 0.02312151, 0.025485, 0.03078884, 0.03591427, 0.04739314, 0.05869144, 0.08437224, 0.1101633, 0.1704277, 0.2312937", \
                        "0.01853218, 0.01961901, 0.02068999, 0.02311642, 0.02548503, 0.03078367, 0.03591485, 0.04739485, 0.05862503, 0.08439807, 0.1102023, 0.1704639, 0.2313274", \
                        "0.0186511, 0.01973302, 0.02079944, 0.02321228, 0.02556697, 0.03084977, 0.03596695, 0.04742942, 0.05864858, 0.08437305, 0.1102028, 0.1705046, 0.2314967", \
                        "0.02142329, 0.02245453, 0.02347532, 0.02579142, 0.02805052, 0.03313437, 0.03808944, 0.04928172, 0.06028239, 0.08562918, 0.1111628, 0.171054, 0.2316884", \
                        "0.02748127, 0.02852397, 0.0295493, 0.0318399, 0.03404985, 0.03895904, 0.04370192, 0.05434952, 0.06486948, 0.08932259, 0.1142321, 0.173232, 0.2333657", \
                        "0.03269492, 0.033784, 0.0348531, 0.03724005, 0.0395216, 0.04453057, 0.04928425, 0.05977318, 0.06999769, 0.09361385, 0.1177232, 0.1754042, 0.2347599", \
                        "0.03678045, 0.03792107, 0.03903586, 0.04149983, 0.0438703, 0.04901283, 0.05384289, 0.06440452, 0.07452188, 0.09766347, 0.1211921, 0.1776931, 0.2363221" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003079261, 0.003079262, 0.003079262, 0.003079262, 0.003079262, 0.003079262, 0.003079263, 0.003079263, 0.003079263, 0.003079263, 0.003079263, 0.003079263, 0.003079263", \
                        "0.003171402, 0.003169958, 0.003169662, 0.003168984, 0.003168321, 0.003166817, 0.003165398, 0.003159372, 0.003159372, 0.003159372, 0.003159372, 0.003159372, 0.003159372", \
                        "0.0032023, 0.003202095, 0.003201928, 0.003202167, 0.003201106, 0.00320021, 0.003199333, 0.003197371, 0.003189245, 0.003189245, 0.003189245, 0.003189245, 0.003189245", \
                        "0.003217927, 0.003217796, 0.00321767, 0.003217391, 0.003217089, 0.00321645, 0.003215811, 0.003214403, 0.003213028, 0.003203916, 0.003203916, 0.003203916, 0.003203916", \
                        "0.00324427, 0.003244216, 0.003244161, 0.003244024, 0.003243903, 0.003243617, 0.003243362, 0.003242728, 0.003242123, 0.003240737, 0.00323934, 0.003236075, 0.003228647", \
                        "0.003264082, 0.003262464, 0.003262417, 0.003259417, 0.003259363, 0.003259243, 0.00325913, 0.003259459, 0.003258612, 0.003258013, 0.003257409, 0.003255985, 0.003254519", \
                        "0.003283875, 0.003283809, 0.003283745, 0.00328261, 0.003282561, 0.003282456, 0.003282445, 0.003270443, 0.003270331, 0.003270082, 0.003270727, 0.003269208, 0.00326857", \
                        "0.003298897, 0.003298851, 0.003298807, 0.003298707, 0.003297725, 0.003297657, 0.003297588, 0.003297428, 0.003278914, 0.003278764, 0.003278614, 0.003278243, 0.00327786", \
                        "0.003309911, 0.003309875, 0.003309838, 0.003309759, 0.003308775, 0.003308724, 0.003308675, 0.003308557, 0.00330844, 0.003286673, 0.003286561, 0.003286296, 0.003286021" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003327316, 0.003327316, 0.003327316, 0.003327316, 0.003327316, 0.003327316, 0.003327316, 0.003327315, 0.003327315, 0.003327315, 0.003327315, 0.003327315, 0.003327315", \
                        "0.003476405, 0.003476429, 0.00347645, 0.003476515, 0.003476577, 0.003476721, 0.003476843, 0.003477369, 0.003477369, 0.003477369, 0.003477369, 0.003477368, 0.003477368", \
                        "0.003618804, 0.003618813, 0.00361882, 0.003618839, 0.003618858, 0.003618899, 0.003618954, 0.003619059, 0.00361955, 0.003619549, 0.003619549, 0.003619549, 0.003619549", \
                        "0.003734919, 0.003734922, 0.003734926, 0.003734933, 0.003734943, 0.003734963, 0.003734982, 0.003735035, 0.003735107, 0.003735604, 0.003735604, 0.003735604, 0.003735604", \
                        "0.004042061, 0.004042058, 0.004042054, 0.004042045, 0.004042038, 0.004042022, 0.004042008, 0.004041974, 0.004041942, 0.004041864, 0.004041785, 0.004041548, 0.004040824", \
                        "0.004441817, 0.004427478, 0.004416038, 0.004416138, 0.00441431, 0.004412619, 0.004415302, 0.004430175, 0.004436826, 0.004439394, 0.004440271, 0.004440962, 0.004441046", \
                        "0.004607879, 0.004606358, 0.00460432, 0.004597287, 0.004586862, 0.004551856, 0.004511663, 0.004514563, 0.00451439, 0.004512979, 0.004509886, 0.004505729, 0.004511267", \
                        "0.00460073, 0.004600706, 0.004600666, 0.004600441, 0.004599933, 0.004596206, 0.004586939, 0.004541968, 0.004511215, 0.004511224, 0.004511215, 0.00451075, 0.004509133", \
                        "0.00459194, 0.004591942, 0.004591941, 0.00459194, 0.004591978, 0.004591709, 0.004590553, 0.004579009, 0.004549924, 0.00450552, 0.004505528, 0.004505539, 0.004505441" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08263245, 0.08944727, 0.0962647, 0.1120172, 0.1277687, 0.1641269, 0.200457, 0.284349, 0.3682186, 0.561939, 0.755643, 1.203108, 1.650567", \
                        "0.08266148, 0.08948507, 0.09629748, 0.1120589, 0.1278041, 0.1641614, 0.2004909, 0.2843814, 0.3682502, 0.5619701, 0.7556738, 1.203138, 1.650597", \
                        "0.08270692, 0.08952957, 0.09635537, 0.1120947, 0.1278543, 0.1641965, 0.200532, 0.2844214, 0.3682881, 0.5620071, 0.7557102, 1.203174, 1.650632", \
                        "0.0827635, 0.08956578, 0.09637052, 0.1121358, 0.1278955, 0.164247, 0.2005758, 0.2844633, 0.3683256, 0.5620429, 0.7557452, 1.203211, 1.650668", \
                        "0.0851372, 0.09154908, 0.09805044, 0.1131429, 0.1284403, 0.1643349, 0.2004959, 0.2845043, 0.3684137, 0.5621771, 0.7559205, 1.203372, 1.650834", \
                        "0.1027204, 0.1084585, 0.1140565, 0.1272779, 0.1408479, 0.1733958, 0.2069156, 0.2868045, 0.3688167, 0.5622312, 0.7560011, 1.203582, 1.651162", \
                        "0.1497759, 0.1560416, 0.1621924, 0.1763199, 0.1899188, 0.2205566, 0.2504917, 0.3194572, 0.3928661, 0.5721151, 0.7589668, 1.2037, 1.651237", \
                        "0.2011006, 0.2081687, 0.214993, 0.2303487, 0.2453749, 0.2779592, 0.309164, 0.3787659, 0.4466351, 0.6094682, 0.7841403, 1.209897, 1.651453", \
                        "0.2496354, 0.257432, 0.2649851, 0.2817166, 0.2980256, 0.3328256, 0.3659775, 0.4381493, 0.5074893, 0.6635435, 0.8265667, 1.232926, 1.660853" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
