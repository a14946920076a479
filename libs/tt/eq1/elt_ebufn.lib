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
                        "0.09005045, 0.09134409, 0.09258589, 0.09529737, 0.09783274, 0.1032239, 0.1081906, 0.1187276, 0.1285099, 0.1498043, 0.1703305, 0.2169462, 0.2633142", \
                        "0.09624673, 0.09753687, 0.09877409, 0.1014782, 0.1040093, 0.1093945, 0.1143972, 0.124908, 0.1345938, 0.1558893, 0.1764148, 0.22303, 0.2693972", \
                        "0.1028922, 0.1041794, 0.1054159, 0.1081173, 0.1106478, 0.1160301, 0.1210322, 0.1315419, 0.1413006, 0.1624523, 0.1829796, 0.2295953, 0.2759607", \
                        "0.1349583, 0.1362449, 0.1374821, 0.1401883, 0.1427235, 0.1481219, 0.153139, 0.1636723, 0.1734465, 0.1947144, 0.2152071, 0.2617493, 0.3079541", \
                        "0.2015562, 0.2030187, 0.2044139, 0.2074391, 0.2102405, 0.2161171, 0.2214407, 0.2325186, 0.242627, 0.2643344, 0.2849072, 0.3314244, 0.377657", \
                        "0.3129138, 0.3147854, 0.3165715, 0.320418, 0.3239497, 0.3312194, 0.337619, 0.3503847, 0.3616829, 0.3847925, 0.4061654, 0.4534302, 0.4999656", \
                        "0.4151291, 0.4173053, 0.4193841, 0.423862, 0.4279775, 0.4364396, 0.4438537, 0.4584534, 0.4710225, 0.495781, 0.5179606, 0.565843, 0.6123679", \
                        "0.5062048, 0.5085965, 0.510881, 0.515814, 0.5203494, 0.5296781, 0.5378514, 0.553908, 0.5674876, 0.594044, 0.6170818, 0.6657436, 0.7124052" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09544696, 0.101107, 0.1066894, 0.119345, 0.131742, 0.1597288, 0.187162, 0.2495299, 0.3112694, 0.4530653, 0.5944514, 0.9206456, 1.246662", \
                        "0.09760191, 0.1032143, 0.1087952, 0.1215019, 0.134002, 0.1622905, 0.1900297, 0.2529501, 0.315048, 0.457303, 0.598917, 0.9253432, 1.251455", \
                        "0.09986707, 0.1054672, 0.1110057, 0.1236992, 0.1362154, 0.1646055, 0.1924846, 0.2557429, 0.3181163, 0.4607679, 0.6026062, 0.9292824, 1.255505", \
                        "0.1017118, 0.1072719, 0.1127912, 0.1254127, 0.1378929, 0.1662019, 0.1941632, 0.257609, 0.3201714, 0.4631422, 0.6051705, 0.9320805, 1.258414", \
                        "0.1071536, 0.1125864, 0.117992, 0.1304016, 0.1427191, 0.1708746, 0.1988788, 0.2622457, 0.3250665, 0.4685217, 0.6108564, 0.9385001, 1.265228", \
                        "0.1100642, 0.1153848, 0.1206882, 0.1328899, 0.1450316, 0.1728944, 0.2005568, 0.2638969, 0.3266402, 0.4703996, 0.6132611, 0.9411435, 1.268089", \
                        "0.0990573, 0.1042344, 0.1094037, 0.121323, 0.1332149, 0.1605978, 0.1878825, 0.2506341, 0.3130977, 0.4567829, 0.599676, 0.9283419, 1.255411", \
                        "0.07333283, 0.07841155, 0.0834902, 0.09522507, 0.1069557, 0.1340333, 0.1610742, 0.223388, 0.2855514, 0.4286541, 0.5714683, 0.9002252, 1.227636", \
                        "0.04058438, 0.04560402, 0.05062259, 0.06221963, 0.07383342, 0.1006903, 0.127564, 0.1895914, 0.2515357, 0.3943192, 0.536807, 0.8653504, 1.192944" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.02168746, 0.02265301, 0.02360834, 0.02578468, 0.02793498, 0.03280301, 0.03758278, 0.04845498, 0.05926276, 0.08441972, 0.1099872, 0.1701512, 0.2310697", \
                        "0.02169526, 0.02266601, 0.0236181, 0.02581661, 0.02796464, 0.03285546, 0.03765265, 0.04851267, 0.05932378, 0.08447162, 0.1100313, 0.1701865, 0.2311011", \
                        "0.02170859, 0.02267878, 0.02364031, 0.02581668, 0.02798335, 0.0328806, 0.03761959, 0.04850531, 0.05940977, 0.08453641, 0.1100903, 0.170231, 0.2311384", \
                        "0.02172394, 0.02268853, 0.02365545, 0.0258303, 0.02798684, 0.03286621, 0.03762647, 0.04851144, 0.05932006, 0.08461675, 0.1101408, 0.170272, 0.2311714", \
                        "0.02187423, 0.02283607, 0.02380156, 0.02597485, 0.02810803, 0.03297668, 0.03769557, 0.04855881, 0.05934977, 0.0845244, 0.1101225, 0.170331, 0.2313555", \
                        "0.02665463, 0.02754024, 0.028406, 0.03040002, 0.03236673, 0.03687996, 0.04137063, 0.05166375, 0.06204472, 0.0862323, 0.111252, 0.1707446, 0.231448", \
                        "0.03733673, 0.03829332, 0.03922711, 0.04128543, 0.04325133, 0.0475743, 0.05171025, 0.06116094, 0.07059724, 0.09341617, 0.1172513, 0.1750397, 0.2346052", \
                        "0.04609645, 0.04717236, 0.04821382, 0.05049719, 0.05263581, 0.05725177, 0.06150694, 0.07080505, 0.07973587, 0.1010982, 0.1235883, 0.1790655, 0.2374191", \
                        "0.05281748, 0.05398529, 0.05509919, 0.05756664, 0.05988351, 0.06478397, 0.06929291, 0.07880884, 0.08778806, 0.108259, 0.1297483, 0.1832114, 0.2402438" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002453545, 0.002453736, 0.002453905, 0.002454225, 0.002454507, 0.002454982, 0.002455304, 0.002455758, 0.002456018, 0.002456332, 0.00245649, 0.002456664, 0.002456745", \
                        "0.002525891, 0.002525501, 0.002525098, 0.002524151, 0.002523174, 0.00252073, 0.002520009, 0.002520157, 0.002520245, 0.002520357, 0.002520414, 0.002520479, 0.00252051", \
                        "0.002553669, 0.00255342, 0.002553171, 0.00255258, 0.002553661, 0.002550631, 0.002552533, 0.002551229, 0.002545367, 0.002545426, 0.002545457, 0.002545492, 0.002545509", \
                        "0.002567259, 0.002567074, 0.002566887, 0.002566466, 0.002566036, 0.002565054, 0.002566424, 0.002565476, 0.002564507, 0.002557826, 0.002557846, 0.002557869, 0.00255788", \
                        "0.002589989, 0.002589904, 0.002589818, 0.002589625, 0.002589431, 0.002588994, 0.002589586, 0.00258916, 0.002588734, 0.002587726, 0.0025867, 0.002584264, 0.002578722", \
                        "0.002602353, 0.002602314, 0.002602276, 0.00260219, 0.002602104, 0.002601912, 0.002602285, 0.002601269, 0.002600816, 0.002601358, 0.002600915, 0.002599852, 0.002598757", \
                        "0.002608982, 0.002608965, 0.002608947, 0.002608911, 0.002608943, 0.002608792, 0.00260871, 0.002608519, 0.002608737, 0.002608556, 0.002608367, 0.002607914, 0.002607426", \
                        "0.002611821, 0.002611809, 0.002611796, 0.002611774, 0.002611751, 0.002611701, 0.002611652, 0.00261154, 0.00261167, 0.002611565, 0.002611456, 0.002611187, 0.002610903", \
                        "0.002613172, 0.002613161, 0.002613151, 0.002613134, 0.002613118, 0.002613083, 0.002613049, 0.002612972, 0.002612895, 0.002612994, 0.002612919, 0.002612732, 0.002612532" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002081364, 0.002081604, 0.00208184, 0.00208236, 0.002082843, 0.002083809, 0.002084598, 0.002085923, 0.002086809, 0.002087994, 0.002088646, 0.002089411, 0.002089786", \
                        "0.002136548, 0.002136026, 0.002135938, 0.002140293, 0.002135674, 0.002135553, 0.002135538, 0.002135665, 0.002135853, 0.002136249, 0.00213654, 0.002136953, 0.002137178", \
                        "0.002184297, 0.002183542, 0.00218285, 0.00218127, 0.002179845, 0.002179383, 0.002179066, 0.002178633, 0.002178421, 0.00217825, 0.002178226, 0.002178278, 0.002178342", \
                        "0.002221445, 0.00222084, 0.002223835, 0.00221897, 0.002217682, 0.00221526, 0.002214436, 0.002213821, 0.002213445, 0.002212997, 0.002212795, 0.002212619, 0.002212564", \
                        "0.002335238, 0.002333739, 0.002333463, 0.002333017, 0.002332316, 0.002331024, 0.002332376, 0.002327323, 0.00232703, 0.002323978, 0.002323691, 0.002323173, 0.002322911", \
                        "0.002472665, 0.002472505, 0.002472341, 0.002471969, 0.002471612, 0.002470818, 0.002469987, 0.002468633, 0.002468055, 0.002466529, 0.002465234, 0.002466788, 0.002466276", \
                        "0.002693495, 0.00269339, 0.002693286, 0.002693048, 0.002692818, 0.002692297, 0.002691808, 0.002690741, 0.00268977, 0.002688563, 0.002687759, 0.00268626, 0.00268485", \
                        "0.002883749, 0.002883943, 0.002884117, 0.0028843, 0.002884414, 0.002884439, 0.002884348, 0.002883869, 0.002883222, 0.002881382, 0.002880741, 0.002879217, 0.002877683", \
                        "0.003034358, 0.003036108, 0.003037745, 0.00304037, 0.003042433, 0.003045584, 0.003047458, 0.003049574, 0.003049975, 0.003048756, 0.003046659, 0.003045139, 0.003043439" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002232805, 0.002232861, 0.002232915, 0.00223305, 0.002233135, 0.002233307, 0.00223343, 0.002233623, 0.002233778, 0.002233974, 0.002234079, 0.002234198, 0.002234255", \
                        "0.002259313, 0.002259229, 0.002259182, 0.002259147, 0.002259208, 0.002259782, 0.002259594, 0.002259316, 0.002259185, 0.002259054, 0.002258996, 0.002258942, 0.00225892", \
                        "0.002310632, 0.002310158, 0.002309777, 0.002309117, 0.002308644, 0.002308008, 0.002306737, 0.002306201, 0.002307441, 0.002306831, 0.002306535, 0.002306217, 0.002306073", \
                        "0.002366678, 0.002366005, 0.002365413, 0.002364293, 0.002363434, 0.00236207, 0.002360608, 0.002359382, 0.002358804, 0.00235978, 0.002359265, 0.002358702, 0.002358442", \
                        "0.002601849, 0.002601412, 0.00260098, 0.002600027, 0.002599166, 0.002597532, 0.002596113, 0.00259418, 0.002593035, 0.002591568, 0.002590892, 0.002590457, 0.002591344", \
                        "0.002917195, 0.002916297, 0.002916074, 0.002918556, 0.002925371, 0.002952627, 0.002978052, 0.003002609, 0.003015287, 0.003031206, 0.0030391, 0.003047666, 0.003051401", \
                        "0.003172344, 0.003172334, 0.003172323, 0.003172291, 0.003172251, 0.003172119, 0.003171918, 0.003171046, 0.003169152, 0.003159235, 0.003145109, 0.003139372, 0.003157824", \
                        "0.003174507, 0.003174511, 0.003174515, 0.003174521, 0.003174528, 0.003174542, 0.003174555, 0.003174584, 0.003174551, 0.003174555, 0.003174407, 0.003171582, 0.003164435", \
                        "0.003174605, 0.003174608, 0.003174611, 0.003174615, 0.00317462, 0.00317463, 0.003174639, 0.00317466, 0.00317468, 0.003174657, 0.003174676, 0.003174654, 0.00317407" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002775832, 0.002774442, 0.00277315, 0.002770499, 0.002768239, 0.002764139, 0.002761107, 0.002756453, 0.002753619, 0.002750057, 0.00274822, 0.002746166, 0.002745203", \
                        "0.003282913, 0.003281829, 0.00328033, 0.003277586, 0.003274899, 0.003270653, 0.003267673, 0.003263326, 0.003260776, 0.003257695, 0.003256245, 0.003254223, 0.003253277", \
                        "0.003556289, 0.003556545, 0.003556783, 0.003557107, 0.003556827, 0.003558044, 0.003558778, 0.00355971, 0.003560156, 0.003560553, 0.003560664, 0.003560686, 0.003560664", \
                        "0.003541347, 0.00354178, 0.003542186, 0.003542747, 0.003543212, 0.003544542, 0.003544406, 0.003545691, 0.003546429, 0.003547297, 0.0035477, 0.003548092, 0.003548244", \
                        "0.003442192, 0.003442735, 0.003443093, 0.003443581, 0.003444156, 0.003444769, 0.003446634, 0.003447247, 0.003447065, 0.003447464, 0.003446809, 0.00344753, 0.003447884", \
                        "0.003312953, 0.003312667, 0.003312369, 0.003311744, 0.003311335, 0.003311703, 0.003313007, 0.003313954, 0.003314418, 0.003315327, 0.003315747, 0.003316835, 0.0033103", \
                        "0.003095975, 0.003096041, 0.003096105, 0.00309624, 0.003096352, 0.003096536, 0.003096605, 0.003096446, 0.003096377, 0.003097541, 0.003098147, 0.003098835, 0.003099324", \
                        "0.002906437, 0.002906217, 0.002906016, 0.002905778, 0.002905608, 0.002905441, 0.002905385, 0.002905458, 0.002905618, 0.002906149, 0.002906393, 0.002907728, 0.002908753", \
                        "0.00275616, 0.002754391, 0.002752873, 0.002750069, 0.002747967, 0.002744721, 0.002742753, 0.002740571, 0.002739716, 0.002740184, 0.002741481, 0.002742518, 0.002743974" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08266034, 0.08948315, 0.09630258, 0.1120516, 0.1277913, 0.1641344, 0.2004609, 0.2843501, 0.3682191, 0.561939, 0.7556432, 1.203108, 1.650567", \
                        "0.08269081, 0.08951444, 0.09633473, 0.1120831, 0.1278237, 0.1641679, 0.200493, 0.2843813, 0.3682509, 0.56197, 0.7556737, 1.203139, 1.650597", \
                        "0.08268643, 0.08952011, 0.0963446, 0.112114, 0.1278728, 0.1642117, 0.2005341, 0.2844207, 0.3682893, 0.5620058, 0.7557103, 1.203174, 1.650631", \
                        "0.08268531, 0.08952174, 0.09634149, 0.1121144, 0.1278586, 0.164254, 0.2005715, 0.2844632, 0.3683282, 0.5620445, 0.7557435, 1.203211, 1.650667", \
                        "0.08298798, 0.0897915, 0.09659242, 0.1123063, 0.128031, 0.1643204, 0.2004934, 0.2845327, 0.3684104, 0.562195, 0.7559332, 1.203381, 1.65083", \
                        "0.08314631, 0.08998343, 0.09681444, 0.1126015, 0.128366, 0.1647964, 0.2010751, 0.2849254, 0.3687037, 0.5622891, 0.7559943, 1.203551, 1.651172", \
                        "0.08354929, 0.09033345, 0.09713627, 0.1128585, 0.1285994, 0.1649572, 0.2012886, 0.2852325, 0.3692305, 0.5629185, 0.7565037, 1.203903, 1.651294", \
                        "0.08475226, 0.09135613, 0.09801436, 0.1135282, 0.1291321, 0.165338, 0.201621, 0.2855029, 0.3693623, 0.5632531, 0.7569653, 1.204337, 1.65176", \
                        "0.08705386, 0.09335501, 0.09974582, 0.1148095, 0.1301166, 0.1659741, 0.2021242, 0.2858995, 0.3696721, 0.5634386, 0.7572528, 1.204618, 1.652069" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0764968, 0.07758741, 0.07865592, 0.08104387, 0.0833397, 0.08837924, 0.09314886, 0.1035028, 0.1132773, 0.1347247, 0.1554181, 0.202267, 0.2487381", \
                        "0.08098307, 0.08207162, 0.08313464, 0.08551137, 0.08779573, 0.09280878, 0.09761071, 0.107917, 0.1176934, 0.139144, 0.15984, 0.2066908, 0.2531626", \
                        "0.08746335, 0.08855134, 0.08961444, 0.09199064, 0.09427469, 0.09933149, 0.10409, 0.1144198, 0.1240915, 0.1455463, 0.1662434, 0.213097, 0.2595689", \
                        "0.09431158, 0.09539943, 0.09646234, 0.09883861, 0.1011225, 0.1061361, 0.1109379, 0.1212678, 0.1310195, 0.1523202, 0.1730221, 0.2198751, 0.2663481", \
                        "0.1265612, 0.1276544, 0.1287215, 0.1311052, 0.1333951, 0.138464, 0.1432292, 0.1535695, 0.1633292, 0.1847401, 0.2053987, 0.2521689, 0.2984614", \
                        "0.1865036, 0.1877376, 0.1889337, 0.1915731, 0.1940757, 0.1994794, 0.204584, 0.2152961, 0.2254847, 0.2473755, 0.2682679, 0.3152228, 0.3616487", \
                        "0.2863876, 0.2879415, 0.2894367, 0.2927039, 0.2957501, 0.3021716, 0.3079843, 0.320113, 0.331025, 0.354094, 0.3756929, 0.4234758, 0.4702714", \
                        "0.3801828, 0.381997, 0.3837381, 0.3875309, 0.3910574, 0.3984392, 0.4050403, 0.418536, 0.4303847, 0.4547776, 0.4771386, 0.5257701, 0.5728639", \
                        "0.4655055, 0.4675132, 0.4694412, 0.4736376, 0.4775323, 0.4856523, 0.4928886, 0.5074334, 0.520245, 0.5458886, 0.5689775, 0.6184624, 0.6659014" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.0773925, 0.08235834, 0.08732233, 0.09878513, 0.1102434, 0.1367022, 0.1631523, 0.2242407, 0.2853186, 0.4264036, 0.5674813, 0.8933822, 1.21928", \
                        "0.08368389, 0.08864537, 0.09360888, 0.1050715, 0.1165293, 0.1429873, 0.1694378, 0.230526, 0.2916036, 0.4326883, 0.5737659, 0.8996667, 1.225565", \
                        "0.09059004, 0.09554749, 0.1005021, 0.1119458, 0.1233828, 0.1498392, 0.176287, 0.2373756, 0.298453, 0.4395366, 0.5806144, 0.9065147, 1.232413", \
                        "0.09706175, 0.1020188, 0.1069722, 0.1184159, 0.1298554, 0.1562675, 0.1827082, 0.243795, 0.3048714, 0.4459545, 0.5870311, 0.9129318, 1.23883", \
                        "0.1248418, 0.1298059, 0.1347661, 0.1462183, 0.1576612, 0.1840846, 0.2106318, 0.2715529, 0.3325971, 0.4736049, 0.6146308, 0.9405323, 1.266431", \
                        "0.1801459, 0.1861971, 0.1921027, 0.205285, 0.2179469, 0.2456928, 0.2722547, 0.3334199, 0.3945458, 0.5356427, 0.6766816, 1.00244, 1.328162", \
                        "0.2748345, 0.2836817, 0.292195, 0.3107937, 0.3281924, 0.3651288, 0.3989463, 0.4699072, 0.5348622, 0.6769574, 0.8183423, 1.14446, 1.470348", \
                        "0.3556362, 0.3675851, 0.379024, 0.4037836, 0.4266562, 0.4742459, 0.516671, 0.6028399, 0.6792084, 0.8364465, 0.9802041, 1.307249, 1.63352", \
                        "0.4197002, 0.4345206, 0.4486575, 0.4791495, 0.5071953, 0.565025, 0.6159666, 0.7173823, 0.8051383, 0.9812077, 1.137609, 1.46916, 1.796086" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01854051, 0.01962886, 0.02069983, 0.02311975, 0.0254878, 0.03077781, 0.03589832, 0.04735747, 0.05856903, 0.08426386, 0.1100653, 0.1703475, 0.2312227", \
                        "0.0185425, 0.01962846, 0.02070298, 0.02314272, 0.02551757, 0.03082331, 0.03591683, 0.04741157, 0.05861781, 0.08430672, 0.1101052, 0.17038, 0.2312546", \
                        "0.01853484, 0.01962645, 0.02070402, 0.02312901, 0.02551275, 0.03078454, 0.03591626, 0.04739378, 0.05869144, 0.08437224, 0.1101633, 0.1704277, 0.2312937", \
                        "0.01854106, 0.01963365, 0.02070254, 0.02313762, 0.02551483, 0.03082364, 0.03591612, 0.04738945, 0.05862495, 0.08439807, 0.1102023, 0.1704639, 0.2313274", \
                        "0.01866194, 0.01974198, 0.02080992, 0.02323435, 0.02558433, 0.03085124, 0.03596695, 0.04742934, 0.05865189, 0.08436883, 0.1102019, 0.1705046, 0.2314967", \
                        "0.02142754, 0.02246527, 0.02348722, 0.02580645, 0.02807236, 0.03317081, 0.03808888, 0.04937103, 0.06028276, 0.08560977, 0.1111625, 0.1710533, 0.2316819", \
                        "0.02749656, 0.02853517, 0.02956465, 0.0318591, 0.03407458, 0.03900369, 0.04376309, 0.05435583, 0.06486963, 0.0893237, 0.1142294, 0.1732311, 0.2333671", \
                        "0.03270634, 0.03379591, 0.0348697, 0.03725177, 0.03954918, 0.04454938, 0.04932791, 0.05977717, 0.06997681, 0.09362022, 0.117709, 0.1753624, 0.2347767", \
                        "0.03679358, 0.03793645, 0.03905178, 0.04152193, 0.043898, 0.04903751, 0.05390281, 0.06447459, 0.07452973, 0.09763755, 0.1211834, 0.1776842, 0.2362607" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003080119, 0.003079262, 0.003079262, 0.003079262, 0.003079262, 0.003079262, 0.003079263, 0.003079263, 0.003079263, 0.003079263, 0.003079263, 0.003079263, 0.003079263", \
                        "0.00316897, 0.003168321, 0.00316767, 0.003166155, 0.003164624, 0.003161339, 0.003165398, 0.003159372, 0.003159372, 0.003159372, 0.003159372, 0.003159372, 0.003159372", \
                        "0.003201534, 0.003201135, 0.003200736, 0.00319984, 0.003198936, 0.00320023, 0.003199344, 0.003197376, 0.003189245, 0.003189245, 0.003189245, 0.003189245, 0.003189245", \
                        "0.003217413, 0.003217124, 0.003216834, 0.00321619, 0.003215545, 0.003214113, 0.00321584, 0.003214424, 0.003213032, 0.003203916, 0.003203916, 0.003203916, 0.003203916", \
                        "0.003244024, 0.003243901, 0.003243779, 0.003243497, 0.003243217, 0.003243636, 0.003243362, 0.003242742, 0.003242138, 0.003240752, 0.003239352, 0.003236075, 0.003228647", \
                        "0.003265934, 0.00326461, 0.003264471, 0.003259187, 0.003259069, 0.003258803, 0.003259143, 0.003257916, 0.003258619, 0.003258021, 0.003257416, 0.003255988, 0.003254524", \
                        "0.003284226, 0.003284154, 0.003284082, 0.003283926, 0.003283773, 0.003283453, 0.003283133, 0.003270512, 0.003270343, 0.003270091, 0.003269832, 0.003269212, 0.003268572", \
                        "0.003299163, 0.00329911, 0.003299058, 0.003298947, 0.003298837, 0.003298619, 0.003298402, 0.00329796, 0.003278924, 0.003278774, 0.00327862, 0.00327825, 0.003277867", \
                        "0.003310127, 0.003310084, 0.00331004, 0.003309948, 0.003309856, 0.003309683, 0.003309508, 0.003309172, 0.003308834, 0.003286679, 0.00328657, 0.003286305, 0.003286028" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.00332745, 0.003327316, 0.003327316, 0.003327316, 0.003327316, 0.003327316, 0.003327316, 0.003327315, 0.003327315, 0.003327315, 0.003327315, 0.003327315, 0.003327315", \
                        "0.003476515, 0.003476579, 0.003476636, 0.00347681, 0.003477006, 0.003477337, 0.003476843, 0.003477369, 0.003477369, 0.003477369, 0.003477369, 0.003477368, 0.003477368", \
                        "0.003618839, 0.00361885, 0.003618873, 0.003618906, 0.003618987, 0.003618898, 0.003618952, 0.003619058, 0.00361955, 0.003619549, 0.003619549, 0.003619549, 0.003619549", \
                        "0.003734934, 0.003734942, 0.003734951, 0.003734973, 0.003734998, 0.003735051, 0.003734986, 0.003735039, 0.003735106, 0.003735604, 0.003735604, 0.003735604, 0.003735604", \
                        "0.004042049, 0.004042042, 0.004042035, 0.004042019, 0.004042004, 0.004042023, 0.004042008, 0.004041975, 0.004041943, 0.004041869, 0.00404179, 0.004041548, 0.004040824", \
                        "0.004442038, 0.004428167, 0.004416654, 0.004416077, 0.004414237, 0.004412528, 0.004415304, 0.00442996, 0.004436828, 0.004439396, 0.004440272, 0.004440965, 0.004441043", \
                        "0.004607875, 0.004606357, 0.004604324, 0.004597347, 0.00458694, 0.004551951, 0.004511713, 0.004514562, 0.004514389, 0.004512979, 0.004509885, 0.004505729, 0.004511268", \
                        "0.004600713, 0.00460069, 0.00460065, 0.004600429, 0.004599891, 0.004596201, 0.004586965, 0.004542016, 0.004511215, 0.004511223, 0.004511215, 0.004510749, 0.004509132", \
                        "0.004591923, 0.004591925, 0.004591926, 0.004591925, 0.004591908, 0.004591651, 0.00459052, 0.004579019, 0.004549945, 0.004505519, 0.004505528, 0.004505538, 0.00450544" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08263245, 0.08944727, 0.0962647, 0.1120172, 0.1277687, 0.1641269, 0.200457, 0.284349, 0.3682186, 0.561939, 0.755643, 1.203108, 1.650567", \
                        "0.08266213, 0.08948507, 0.09629748, 0.1120589, 0.1278041, 0.1641614, 0.2004909, 0.2843814, 0.3682502, 0.5619701, 0.7556738, 1.203138, 1.650597", \
                        "0.08266488, 0.08949002, 0.09630801, 0.1120861, 0.1278558, 0.1641965, 0.200532, 0.2844214, 0.3682881, 0.5620071, 0.7557102, 1.203174, 1.650632", \
                        "0.08267762, 0.08950036, 0.09631862, 0.1120782, 0.1278561, 0.1642459, 0.2005758, 0.2844633, 0.3683256, 0.5620429, 0.7557452, 1.203211, 1.650668", \
                        "0.08500972, 0.09146213, 0.09794137, 0.1130679, 0.1283677, 0.1642908, 0.2004959, 0.2845043, 0.3684137, 0.5621771, 0.7559205, 1.203372, 1.650834", \
                        "0.1026711, 0.1083271, 0.1138967, 0.127122, 0.1407398, 0.1733028, 0.2068337, 0.2868045, 0.3688167, 0.5622312, 0.7560011, 1.203582, 1.651162", \
                        "0.1497017, 0.1559629, 0.1621485, 0.1760979, 0.1897201, 0.2203596, 0.2503563, 0.3194164, 0.3928661, 0.5721151, 0.7589668, 1.2037, 1.651237", \
                        "0.2010836, 0.2080793, 0.2149517, 0.2302759, 0.2450142, 0.2776448, 0.3089556, 0.3786454, 0.4465664, 0.6094682, 0.7841403, 1.209897, 1.651453", \
                        "0.2495669, 0.2573563, 0.2649076, 0.2816967, 0.2977161, 0.3326244, 0.3656561, 0.4379892, 0.5074204, 0.6635435, 0.8265667, 1.232926, 1.660853" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
