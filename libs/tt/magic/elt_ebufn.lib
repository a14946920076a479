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
                        "0.09147388, 0.0927414, 0.09395803, 0.0966101, 0.09908611, 0.1043366, 0.1090995, 0.1192346, 0.1285828, 0.1487764, 0.1681051, 0.2117736, 0.2551091", \
                        "0.09763657, 0.09890048, 0.1001136, 0.1027585, 0.10523, 0.1104719, 0.115273, 0.1253812, 0.1347065, 0.1548239, 0.1741534, 0.2178201, 0.2611548", \
                        "0.1042676, 0.1055289, 0.1067411, 0.1093833, 0.1118523, 0.1170917, 0.1218918, 0.1319991, 0.1413242, 0.1614714, 0.1807005, 0.2243674, 0.2677003", \
                        "0.1363435, 0.1376033, 0.1388148, 0.1414597, 0.1439329, 0.1491847, 0.1539972, 0.1641248, 0.1734628, 0.1936295, 0.2129272, 0.2565245, 0.2996825", \
                        "0.2036372, 0.2050663, 0.2064333, 0.209391, 0.2121276, 0.2178558, 0.2230232, 0.2337216, 0.243417, 0.2639139, 0.2833064, 0.3269031, 0.3701097", \
                        "0.3165361, 0.3183639, 0.3201109, 0.3238778, 0.3273386, 0.3344718, 0.3407402, 0.3532154, 0.3640582, 0.3862052, 0.4064925, 0.4509598, 0.4945004", \
                        "0.4203327, 0.422458, 0.4244898, 0.428871, 0.4328996, 0.4411938, 0.4484661, 0.4627843, 0.4749584, 0.4989045, 0.5201036, 0.5653614, 0.608981", \
                        "0.5129125, 0.5152497, 0.5174818, 0.5222997, 0.5267341, 0.5358771, 0.5438855, 0.5596349, 0.5729425, 0.5986646, 0.6208192, 0.6670136, 0.7108585" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.09684996, 0.1025559, 0.1081816, 0.1209297, 0.1334067, 0.1615412, 0.189081, 0.2516019, 0.3134274, 0.4553233, 0.5967555, 0.9229953, 1.24903", \
                        "0.09876684, 0.1044407, 0.1100568, 0.1228363, 0.1354102, 0.1638445, 0.1917003, 0.2548128, 0.3170318, 0.4594395, 0.6011302, 0.9276359, 1.253781", \
                        "0.1008883, 0.1065163, 0.1121027, 0.1248497, 0.1374169, 0.1659275, 0.1939174, 0.2573763, 0.3198902, 0.4627347, 0.6046747, 0.9314653, 1.257738", \
                        "0.1024579, 0.1081221, 0.1137356, 0.1263325, 0.1388066, 0.1673391, 0.1953773, 0.2590274, 0.3217451, 0.4649377, 0.6070865, 0.9341348, 1.26053", \
                        "0.1075802, 0.1130005, 0.118463, 0.1309196, 0.143276, 0.1715264, 0.1996219, 0.2631486, 0.3261158, 0.4698337, 0.6122646, 0.9400905, 1.266911", \
                        "0.1098973, 0.1152232, 0.1205354, 0.1326763, 0.1448399, 0.1727732, 0.2005171, 0.2639942, 0.326877, 0.4708336, 0.6138256, 0.941926, 1.268925", \
                        "0.09766329, 0.102845, 0.108017, 0.1199442, 0.1318476, 0.1592504, 0.1864444, 0.2493028, 0.3118982, 0.455725, 0.5987805, 0.9275967, 1.254836", \
                        "0.07060248, 0.07568513, 0.08076722, 0.09250932, 0.1042461, 0.1313357, 0.1583875, 0.2205472, 0.2828181, 0.4261628, 0.5691037, 0.8979578, 1.225479", \
                        "0.03652368, 0.04154614, 0.04656572, 0.05817065, 0.0697858, 0.09665512, 0.1235269, 0.1855837, 0.2473276, 0.3903247, 0.5330021, 0.8616703, 1.189529" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.02164347, 0.02255925, 0.02346414, 0.02552864, 0.02755408, 0.03213786, 0.03663292, 0.04681242, 0.05689083, 0.08027524, 0.1040083, 0.1599283, 0.2166719", \
                        "0.02165538, 0.0225674, 0.02347083, 0.02553826, 0.02756486, 0.03216249, 0.03670344, 0.04687091, 0.05694916, 0.08032292, 0.1040546, 0.1599661, 0.2167042", \
                        "0.02166199, 0.02258054, 0.0234853, 0.02554809, 0.0275785, 0.03216621, 0.03666638, 0.0468581, 0.05693889, 0.08040446, 0.104109, 0.1600119, 0.216745", \
                        "0.02167971, 0.02259368, 0.02349884, 0.02556138, 0.02758808, 0.0321786, 0.03667414, 0.04686642, 0.05695755, 0.08036136, 0.1041801, 0.1600686, 0.2167911", \
                        "0.02181611, 0.02273339, 0.0236342, 0.02568389, 0.02770285, 0.03227138, 0.03674706, 0.046906, 0.05699192, 0.0803771, 0.1041473, 0.1601145, 0.2170327", \
                        "0.02656573, 0.02740179, 0.02823097, 0.03010858, 0.03195731, 0.03618052, 0.04038543, 0.04994705, 0.05955465, 0.08212869, 0.1053152, 0.1605895, 0.2170984", \
                        "0.03736614, 0.03829136, 0.03918595, 0.04116742, 0.04305254, 0.04716163, 0.0510785, 0.0599042, 0.06875975, 0.08985622, 0.111887, 0.1653283, 0.2205724", \
                        "0.04620639, 0.04724196, 0.04824241, 0.05044132, 0.05251287, 0.05693825, 0.06103333, 0.06983064, 0.07829396, 0.09809435, 0.1188003, 0.1698639, 0.2238089", \
                        "0.05298485, 0.05409528, 0.05517745, 0.05755444, 0.05978204, 0.06451255, 0.06884494, 0.07795671, 0.08642411, 0.1056016, 0.1254126, 0.1745229, 0.2270659" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002588574, 0.002588763, 0.002588945, 0.002589263, 0.002589553, 0.002590039, 0.002590371, 0.002590839, 0.002591107, 0.002591433, 0.002591596, 0.002591777, 0.002591861", \
                        "0.00266645, 0.002666304, 0.002666162, 0.002665815, 0.002665454, 0.002664614, 0.002659218, 0.00265937, 0.002659461, 0.002659576, 0.002659635, 0.002659702, 0.002659734", \
                        "0.002695348, 0.002695272, 0.00269549, 0.002694949, 0.00269473, 0.002694195, 0.002693657, 0.002692379, 0.002691065, 0.002686082, 0.002686114, 0.00268615, 0.002686168", \
                        "0.00270949, 0.002709419, 0.00270935, 0.00270919, 0.00270903, 0.002708635, 0.002708248, 0.002707325, 0.002706387, 0.002705545, 0.002699179, 0.002699203, 0.002699214", \
                        "0.00273313, 0.00273309, 0.002733424, 0.002732979, 0.002732901, 0.002732717, 0.002732552, 0.002732121, 0.002731703, 0.002730725, 0.002729726, 0.002727347, 0.002721111", \
                        "0.002745911, 0.002745895, 0.002745882, 0.002745841, 0.002745804, 0.002745728, 0.002745646, 0.002745463, 0.002745289, 0.002744866, 0.002744441, 0.002743404, 0.002742339", \
                        "0.002752693, 0.002752683, 0.002752676, 0.002752657, 0.002752638, 0.002752603, 0.002752565, 0.00275249, 0.002752412, 0.002752233, 0.002752056, 0.002751617, 0.002751166", \
                        "0.002755575, 0.00275557, 0.002755567, 0.002755553, 0.002755542, 0.002755516, 0.002755494, 0.002755445, 0.002755402, 0.002755301, 0.002755194, 0.002754935, 0.002754662", \
                        "0.002756959, 0.002756953, 0.002756951, 0.002756939, 0.002756931, 0.002756916, 0.002756898, 0.002756863, 0.002756832, 0.002756758, 0.002756684, 0.002756507, 0.002756314" \
                    );
                }
                receiver_capacitance1_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002173558, 0.002173794, 0.002174026, 0.002174544, 0.00217503, 0.002176017, 0.002176831, 0.002178222, 0.002179165, 0.002180443, 0.00218115, 0.002181986, 0.002182397", \
                        "0.002230416, 0.002230301, 0.002230201, 0.002234723, 0.002229888, 0.002229724, 0.002229679, 0.002229769, 0.002229942, 0.002230336, 0.002230637, 0.002231076, 0.002231318", \
                        "0.00227677, 0.002276596, 0.002276435, 0.002276107, 0.002275831, 0.002275334, 0.002274979, 0.00227448, 0.002274226, 0.002274003, 0.002273957, 0.002273994, 0.002274055", \
                        "0.002315389, 0.002315213, 0.002314749, 0.002313827, 0.002313785, 0.002312404, 0.002311966, 0.002311267, 0.002310828, 0.002310293, 0.002310045, 0.002309824, 0.002309753", \
                        "0.002435579, 0.002434876, 0.002435308, 0.00243439, 0.002434074, 0.002433521, 0.002436212, 0.002430861, 0.002430454, 0.00242725, 0.002427293, 0.002426705, 0.002426404", \
                        "0.002587262, 0.00258711, 0.002586926, 0.002585404, 0.002585177, 0.002584837, 0.002584479, 0.002583594, 0.002582973, 0.002581478, 0.002579803, 0.002581449, 0.002580715", \
                        "0.002828104, 0.002827974, 0.002827846, 0.002827559, 0.002827284, 0.002826686, 0.002825269, 0.002824575, 0.002824142, 0.002823045, 0.002822172, 0.002820629, 0.002819001", \
                        "0.003037645, 0.003037852, 0.003038097, 0.003038561, 0.003039151, 0.003038923, 0.003038812, 0.003036448, 0.0030366, 0.003035864, 0.003035415, 0.003033628, 0.003031974", \
                        "0.003201564, 0.003203789, 0.003205713, 0.003209225, 0.003211795, 0.003215677, 0.003217731, 0.003220083, 0.00321522, 0.003215124, 0.003214174, 0.003212094, 0.003210758" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002334674, 0.002334753, 0.002334817, 0.00233499, 0.002335102, 0.002335311, 0.002335461, 0.002335695, 0.002335874, 0.002336104, 0.002336224, 0.002336361, 0.002336426", \
                        "0.002360169, 0.002360028, 0.002359915, 0.002359741, 0.00235965, 0.002359598, 0.002361011, 0.002360776, 0.002360662, 0.002360552, 0.002360508, 0.002360467, 0.002360451", \
                        "0.002412359, 0.002411841, 0.002411439, 0.002410674, 0.002410101, 0.002409213, 0.002408691, 0.002408168, 0.00240805, 0.002409007, 0.002408717, 0.002408406, 0.002408265", \
                        "0.002469522, 0.002468814, 0.00246819, 0.002466992, 0.002466048, 0.002464521, 0.002463555, 0.002462314, 0.002461738, 0.002461407, 0.002462408, 0.002461844, 0.002461583", \
                        "0.002712542, 0.002711979, 0.002711434, 0.002710267, 0.002709233, 0.002707303, 0.002705864, 0.002703707, 0.00270243, 0.002700821, 0.002700086, 0.002699587, 0.002700671", \
                        "0.003029126, 0.00302897, 0.003029593, 0.003034339, 0.003043577, 0.003074673, 0.003098801, 0.003123336, 0.003136905, 0.003153671, 0.003162185, 0.003171468, 0.003175561", \
                        "0.003321405, 0.003321388, 0.00332137, 0.003321323, 0.003321267, 0.003321093, 0.003320841, 0.003319824, 0.003317832, 0.00330754, 0.003292493, 0.003283482, 0.003304115", \
                        "0.00332462, 0.003324622, 0.003324623, 0.003324627, 0.003324631, 0.003324639, 0.003324646, 0.003324659, 0.003324668, 0.00332467, 0.003324538, 0.003321929, 0.003314701", \
                        "0.003324777, 0.003324779, 0.00332478, 0.003324783, 0.003324786, 0.003324791, 0.003324797, 0.003324807, 0.003324816, 0.003324836, 0.003324855, 0.00332485, 0.003324375" \
                    );
                }
                receiver_capacitance2_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.002930515, 0.002929039, 0.00292766, 0.002924817, 0.002922375, 0.002917908, 0.002914587, 0.002909421, 0.002906243, 0.002902215, 0.002900126, 0.002897781, 0.002896678", \
                        "0.00348564, 0.003483989, 0.003482488, 0.003479874, 0.003477045, 0.003472785, 0.003469788, 0.003465389, 0.003462768, 0.003459515, 0.003457933, 0.00345595, 0.003454922", \
                        "0.003751709, 0.003752328, 0.003752869, 0.00375387, 0.003754656, 0.003755925, 0.003756743, 0.003757806, 0.00375833, 0.003758822, 0.003758975, 0.003759036, 0.003759022", \
                        "0.003733961, 0.003734181, 0.003735489, 0.003736507, 0.003736328, 0.003738169, 0.00373913, 0.003740525, 0.003741341, 0.003742315, 0.003742774, 0.003743221, 0.003743394", \
                        "0.003630903, 0.003631881, 0.003631743, 0.003633087, 0.003633679, 0.003634544, 0.003636285, 0.003636846, 0.003636795, 0.00363721, 0.003635954, 0.003636823, 0.003637295", \
                        "0.003491712, 0.003491385, 0.003491086, 0.003490341, 0.003489959, 0.003490265, 0.003491475, 0.003492671, 0.003493149, 0.003494004, 0.003494764, 0.003496062, 0.003489239", \
                        "0.003255236, 0.003255312, 0.003255384, 0.003255539, 0.003255673, 0.00325589, 0.003256131, 0.003255931, 0.003255727, 0.003256931, 0.00325757, 0.003258272, 0.003258961", \
                        "0.003046544, 0.003046308, 0.00304603, 0.003045487, 0.003045143, 0.003044876, 0.003044806, 0.003046018, 0.003045612, 0.003045591, 0.003045664, 0.003047226, 0.00304834", \
                        "0.002883016, 0.002880768, 0.002878821, 0.00287526, 0.002872634, 0.002868628, 0.002866449, 0.00286379, 0.002867692, 0.002867448, 0.00286796, 0.002869522, 0.002870602" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08343376, 0.09025506, 0.09707475, 0.1128218, 0.128562, 0.1649032, 0.2012291, 0.2851174, 0.3689858, 0.5627053, 0.7564091, 1.203874, 1.651332", \
                        "0.08346317, 0.09028804, 0.09710948, 0.1128525, 0.1285933, 0.1649369, 0.2012617, 0.2851497, 0.369017, 0.5627362, 0.7564394, 1.203904, 1.651363", \
                        "0.08352325, 0.09034413, 0.09716043, 0.1128967, 0.128636, 0.1649755, 0.201303, 0.2851861, 0.3690544, 0.5627712, 0.7564763, 1.20394, 1.651397", \
                        "0.08352645, 0.09035237, 0.09718079, 0.1129257, 0.1286824, 0.165028, 0.2013446, 0.2852227, 0.3690949, 0.5628102, 0.7565138, 1.203976, 1.651433", \
                        "0.0838395, 0.09066169, 0.09746029, 0.1131574, 0.1288664, 0.1651288, 0.2012613, 0.2852938, 0.3691874, 0.562957, 0.7566961, 1.204138, 1.651602", \
                        "0.08394709, 0.09079671, 0.09762228, 0.113512, 0.1292155, 0.1656443, 0.2018961, 0.2856961, 0.3694612, 0.5630464, 0.7567652, 1.204328, 1.651941", \
                        "0.08433178, 0.09113078, 0.09793002, 0.1136491, 0.1294088, 0.1657646, 0.2021864, 0.2861339, 0.369975, 0.5636835, 0.7572749, 1.204669, 1.652062", \
                        "0.08546359, 0.09209091, 0.09875698, 0.1142996, 0.1299167, 0.1661537, 0.2024466, 0.286554, 0.3703202, 0.564039, 0.7577292, 1.205109, 1.652527", \
                        "0.08764149, 0.09397413, 0.1003935, 0.1154853, 0.1308508, 0.1667731, 0.202932, 0.2867079, 0.370837, 0.5643314, 0.7580097, 1.205331, 1.652807" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07838305, 0.07944483, 0.08048148, 0.08279507, 0.08501584, 0.08987991, 0.09447115, 0.1044009, 0.1137326, 0.1340876, 0.153609, 0.197569, 0.2410413", \
                        "0.08278955, 0.083849, 0.08488319, 0.0871921, 0.08940806, 0.09426132, 0.0988422, 0.1087212, 0.1180546, 0.1384134, 0.1579371, 0.2018997, 0.2453727", \
                        "0.08923192, 0.09029171, 0.09132554, 0.09363397, 0.09584997, 0.1007026, 0.1052832, 0.1151904, 0.1245007, 0.1447751, 0.1643019, 0.2082665, 0.2517406", \
                        "0.09606048, 0.09711979, 0.09815399, 0.1004619, 0.1026776, 0.1075305, 0.1121113, 0.122018, 0.1313281, 0.1516377, 0.1710557, 0.2150222, 0.258497", \
                        "0.1284266, 0.1294899, 0.1305271, 0.1328415, 0.135062, 0.1399225, 0.1445085, 0.154422, 0.1637376, 0.1840563, 0.2035429, 0.2474282, 0.2907064", \
                        "0.1895902, 0.1907964, 0.1919624, 0.194537, 0.1969713, 0.202217, 0.2070901, 0.2174777, 0.2271214, 0.2479237, 0.2676556, 0.3117526, 0.3551976", \
                        "0.2915507, 0.2930743, 0.2945401, 0.2977416, 0.3007279, 0.3070174, 0.3126966, 0.3243873, 0.3349001, 0.356961, 0.3774679, 0.4225058, 0.4663748", \
                        "0.3872593, 0.3890404, 0.3907523, 0.3944727, 0.3979358, 0.4051782, 0.4116547, 0.4247477, 0.4362446, 0.4597194, 0.4810561, 0.5270627, 0.5713111", \
                        "0.474315, 0.476286, 0.4781766, 0.4822955, 0.4861182, 0.4940942, 0.5011981, 0.5154561, 0.5278226, 0.5526165, 0.5747385, 0.6216991, 0.6663653" \
                    );
                }
                cell_rise ("del_9x13_ebufn_1") {
                    values ( \
                        "0.07799427, 0.08295984, 0.08792363, 0.09938653, 0.1108445, 0.1373029, 0.1637528, 0.2248412, 0.2859191, 0.4270041, 0.5680817, 0.8939827, 1.219881", \
                        "0.08428259, 0.08924648, 0.09421172, 0.1056741, 0.1171317, 0.1435895, 0.1700387, 0.2311271, 0.292205, 0.4332896, 0.5743673, 0.9002681, 1.226166", \
                        "0.09113878, 0.09610365, 0.1010679, 0.1125264, 0.1239865, 0.1504417, 0.1768917, 0.2379793, 0.2990562, 0.4401403, 0.5812178, 0.9071183, 1.233016", \
                        "0.09759349, 0.1025543, 0.1075145, 0.1189667, 0.1304178, 0.1568632, 0.1833121, 0.2444, 0.3054768, 0.4465601, 0.5876368, 0.9135369, 1.239435", \
                        "0.1253544, 0.1303287, 0.1352864, 0.1467535, 0.1582113, 0.184662, 0.2112406, 0.2721616, 0.3332074, 0.474215, 0.6152391, 0.9411409, 1.26704", \
                        "0.1808604, 0.1867942, 0.1926896, 0.2058547, 0.218506, 0.2462388, 0.2728159, 0.3340319, 0.3951569, 0.5362523, 0.6772907, 1.003051, 1.328773", \
                        "0.2758977, 0.2847032, 0.2931802, 0.311537, 0.328897, 0.3657997, 0.3995895, 0.4705298, 0.5354943, 0.6775712, 0.8189546, 1.145072, 1.470959", \
                        "0.3570855, 0.3689773, 0.3803499, 0.4049946, 0.4275282, 0.4750111, 0.5174151, 0.603522, 0.6798796, 0.8370929, 0.9808213, 1.307863, 1.634132", \
                        "0.4215167, 0.4362402, 0.4503006, 0.4806652, 0.5082174, 0.5659488, 0.6167678, 0.7180966, 0.80584, 0.981925, 1.138263, 1.469775, 1.796701" \
                    );
                }
                fall_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.01824048, 0.01927916, 0.02029915, 0.02260465, 0.02484971, 0.02987173, 0.03472179, 0.04552484, 0.05604666, 0.08004321, 0.1040667, 0.1601641, 0.2168776", \
                        "0.01822751, 0.01926278, 0.0202902, 0.02259724, 0.02485421, 0.02987916, 0.03473733, 0.0455831, 0.05609238, 0.08009067, 0.10411, 0.1602014, 0.2169096", \
                        "0.0182299, 0.01926593, 0.02028835, 0.02259706, 0.02485434, 0.02988041, 0.0347344, 0.04555286, 0.05609714, 0.0801565, 0.1041622, 0.1602466, 0.2169503", \
                        "0.01822997, 0.01926597, 0.02028994, 0.02259894, 0.02485096, 0.02988303, 0.03473436, 0.04555095, 0.05609994, 0.08013154, 0.1042294, 0.1603027, 0.2169958", \
                        "0.01832658, 0.01935348, 0.02037123, 0.02267509, 0.02491661, 0.02993469, 0.03477947, 0.04557942, 0.05611469, 0.080139, 0.1041964, 0.1603375, 0.21725", \
                        "0.02113035, 0.02211723, 0.02309049, 0.02528964, 0.02743428, 0.03225475, 0.0369313, 0.04746201, 0.05778037, 0.08141541, 0.1051889, 0.1608964, 0.2173914", \
                        "0.02730287, 0.02830834, 0.02928608, 0.0314806, 0.03359735, 0.03827452, 0.0427609, 0.05279745, 0.06264953, 0.08542769, 0.1085578, 0.1633438, 0.2192511", \
                        "0.03258104, 0.03363069, 0.03465064, 0.03694958, 0.03912958, 0.04393153, 0.04846419, 0.05841163, 0.06802004, 0.09004063, 0.1124058, 0.1658258, 0.2209116", \
                        "0.03669129, 0.03779087, 0.03886163, 0.04124183, 0.04351293, 0.04843975, 0.05309002, 0.06312357, 0.07268249, 0.09431003, 0.1161687, 0.1684135, 0.2227099" \
                    );
                }
                receiver_capacitance1_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003214507, 0.003214507, 0.003214507, 0.003214507, 0.003214507, 0.003214508, 0.003214508, 0.003214508, 0.003214508, 0.003214509, 0.003214509, 0.003214509, 0.003214509", \
                        "0.003310022, 0.003311036, 0.003309431, 0.003308762, 0.003308094, 0.003312394, 0.003305214, 0.00329866, 0.00329866, 0.00329866, 0.003298661, 0.003298661, 0.003298661", \
                        "0.00334349, 0.003343335, 0.003343138, 0.003342731, 0.00334234, 0.00334146, 0.003340591, 0.003338672, 0.003336773, 0.003329947, 0.003329947, 0.003329947, 0.003329947", \
                        "0.00335984, 0.003359716, 0.003359585, 0.003359278, 0.00335899, 0.003358359, 0.003357755, 0.003356372, 0.003355038, 0.003351964, 0.003345281, 0.003345281, 0.003345281", \
                        "0.003387242, 0.003387186, 0.003387129, 0.003387002, 0.003386884, 0.003386611, 0.003386354, 0.00338573, 0.003385144, 0.003383802, 0.003382462, 0.003379291, 0.003371033", \
                        "0.003407473, 0.003405811, 0.003405762, 0.003402903, 0.003402848, 0.003402734, 0.003402615, 0.003402366, 0.003402114, 0.003401534, 0.003400951, 0.003399575, 0.003398174", \
                        "0.003427481, 0.003427413, 0.003427348, 0.003426178, 0.003426129, 0.003426007, 0.003425998, 0.003414106, 0.003414, 0.003413757, 0.003413507, 0.003412919, 0.003412312", \
                        "0.003442571, 0.003442524, 0.003442478, 0.003442375, 0.003441362, 0.003441291, 0.003441219, 0.003441054, 0.003422635, 0.003422491, 0.003422349, 0.003421994, 0.003421622", \
                        "0.003453734, 0.003453586, 0.003453549, 0.003453466, 0.003452451, 0.003452398, 0.003452347, 0.003452225, 0.003452104, 0.003430427, 0.003430325, 0.003430071, 0.003429806" \
                    );
                }
                receiver_capacitance2_fall ("del_9x13_ebufn_1") {
                    values ( \
                        "0.003427754, 0.003427753, 0.003427753, 0.003427753, 0.003427753, 0.003427753, 0.003427753, 0.003427753, 0.003427752, 0.003427752, 0.003427752, 0.003427752, 0.003427752", \
                        "0.003575485, 0.003575515, 0.003575541, 0.003575614, 0.003575688, 0.003575836, 0.003575997, 0.003576633, 0.003576632, 0.003576632, 0.003576632, 0.003576632, 0.003576632", \
                        "0.003717361, 0.00371737, 0.003717382, 0.003717405, 0.003717428, 0.003717475, 0.003717556, 0.003717683, 0.003717864, 0.00371833, 0.00371833, 0.00371833, 0.00371833", \
                        "0.003833757, 0.003833763, 0.003833768, 0.003833781, 0.003833794, 0.003833825, 0.003833855, 0.003833933, 0.003834011, 0.003834219, 0.00383471, 0.00383471, 0.00383471", \
                        "0.004153392, 0.004153389, 0.004153387, 0.004153382, 0.004153378, 0.004153368, 0.004153358, 0.004153331, 0.004153303, 0.00415324, 0.004153169, 0.004152974, 0.004152087", \
                        "0.004571489, 0.004557365, 0.004546203, 0.004539925, 0.004538355, 0.004537789, 0.00454195, 0.004558653, 0.004564743, 0.004567524, 0.004568559, 0.004569431, 0.004569591", \
                        "0.004757666, 0.004756093, 0.004753993, 0.004746806, 0.004736213, 0.004700946, 0.004660777, 0.004664389, 0.004664187, 0.004662698, 0.004659435, 0.004654379, 0.004659925", \
                        "0.004750887, 0.004750864, 0.00475082, 0.004750588, 0.004750072, 0.004746257, 0.004736851, 0.004691627, 0.004661361, 0.00466137, 0.004661365, 0.004660951, 0.004659355", \
                        "0.004742152, 0.004742154, 0.004742155, 0.004742154, 0.004742206, 0.004741926, 0.004740744, 0.004729055, 0.004699817, 0.004655719, 0.004655728, 0.004655744, 0.004655671" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_9x13_ebufn_1") {
                    values ( \
                        "0.08340736, 0.09022143, 0.09703488, 0.1127825, 0.1285343, 0.1648945, 0.2012244, 0.2851159, 0.3689852, 0.5627052, 0.7564091, 1.203874, 1.651332", \
                        "0.0834413, 0.09024872, 0.09707261, 0.1128196, 0.1285749, 0.1649292, 0.2012553, 0.2851466, 0.3690161, 0.5627353, 0.7564396, 1.203905, 1.651362", \
                        "0.08349529, 0.09029922, 0.09711178, 0.1128698, 0.1286218, 0.1649716, 0.2012933, 0.2851865, 0.3690552, 0.5627722, 0.7564743, 1.20394, 1.651397", \
                        "0.08353718, 0.09034861, 0.09715196, 0.1128909, 0.1286612, 0.1649996, 0.2013471, 0.2852266, 0.3690874, 0.5628075, 0.7565108, 1.203977, 1.651432", \
                        "0.08584024, 0.09230074, 0.09879155, 0.1138977, 0.1291746, 0.1650815, 0.2012673, 0.2852855, 0.3691868, 0.562952, 0.7566782, 1.204143, 1.651602", \
                        "0.1033444, 0.1090487, 0.1146689, 0.1278955, 0.1414655, 0.1740681, 0.2076133, 0.2875412, 0.3695736, 0.5630038, 0.7567661, 1.204342, 1.651933", \
                        "0.1503894, 0.156676, 0.1628464, 0.1769323, 0.1904989, 0.2211693, 0.2510761, 0.3201021, 0.3935447, 0.5728489, 0.7597163, 1.204464, 1.651993", \
                        "0.2018754, 0.2088129, 0.2156829, 0.2309981, 0.2460007, 0.2785755, 0.309719, 0.3793619, 0.4472178, 0.6101129, 0.7848392, 1.210644, 1.652219", \
                        "0.2504476, 0.2581357, 0.2656637, 0.2824323, 0.2987527, 0.3335474, 0.3665775, 0.4387272, 0.5080937, 0.6641385, 0.827212, 1.233621, 1.661582" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
