/* sky130_fd_sc_hd__ebufn_1_plain_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__ebufn_1_plain_tt") {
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
    lu_table_template ("del_8x12_ebufn_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.5");
        index_2 ("0.0027599, 0.00341497, 0.00417163, 0.00492829, 0.006676275, 0.00842426, 0.01246238, 0.0165005, 0.0258291, 0.0351577, 0.05670815, 0.0782586");
    }
    cell ("sky130_fd_sc_hd__ebufn_1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (0 and 5 of 504), 8 x 12 (0 and 0 of 1078) */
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
            capacitance : 0.001331215;
            fall_capacitance : 0.001331102;
            rise_capacitance : 0.001331215;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=1, fall A=0 (Z held at 1 by a DC source; largest of 2, spread 0.83% rise, 0.00% fall); creep to 50 ns +0.000% rise, -0.000% fall */
            capacitance : 0.002334506;
            fall_capacitance : 0.002334241;
            rise_capacitance : 0.002334506;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00842426; state rise A=1 TE_B=1, fall A=1 TE_B=1 (Z driven with the driver off; largest of 2, spread 19.27% rise, 11.80% fall); creep to 50 ns +0.003% rise, +1.964% fall */
            capacitance : 0.001599344;
            fall_capacitance : 0.001531165;
            rise_capacitance : 0.001599344;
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
                cell_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.07566148, 0.07981835, 0.08441496, 0.08886402, 0.09880606, 0.1084929, 0.1304826, 0.1522624, 0.2023523, 0.2523424, 0.3677181, 0.4830439", \
                        "0.08087846, 0.08502717, 0.08961551, 0.09405631, 0.1039799, 0.1136589, 0.1356523, 0.1574342, 0.2075255, 0.2575161, 0.3728922, 0.4882182", \
                        "0.09416263, 0.09831202, 0.1029051, 0.1073527, 0.1172918, 0.1269734, 0.1489391, 0.1706844, 0.220759, 0.2707567, 0.386141, 0.5014709", \
                        "0.125115, 0.1292978, 0.1339307, 0.138416, 0.1484287, 0.1581679, 0.1802031, 0.2019989, 0.2520468, 0.3019519, 0.417194, 0.5325401", \
                        "0.1556037, 0.1599488, 0.1647418, 0.1693658, 0.1795922, 0.1894218, 0.2115338, 0.2333442, 0.2834252, 0.333355, 0.4485396, 0.5637009", \
                        "0.1813078, 0.1857625, 0.190654, 0.1953537, 0.2057405, 0.2157403, 0.2381844, 0.2601173, 0.3101911, 0.3601105, 0.4752847, 0.5903898", \
                        "0.2723943, 0.2774865, 0.2829157, 0.2880145, 0.299026, 0.3094018, 0.3322127, 0.3543349, 0.4047285, 0.4548937, 0.5704937, 0.6854929", \
                        "0.42121, 0.4277545, 0.4345912, 0.4408507, 0.4537736, 0.4653213, 0.4894815, 0.5121205, 0.5626392, 0.6125787, 0.7277814, 0.8430079" \
                    );
                }
                cell_rise ("del_8x12_ebufn_1") {
                    values ( \
                        "0.0899442, 0.1005943, 0.1126645, 0.1245693, 0.1517008, 0.1785509, 0.2401281, 0.3014487, 0.4427946, 0.5839888, 0.9100064, 1.235955", \
                        "0.09411936, 0.10477, 0.1168703, 0.1288101, 0.1560186, 0.1829295, 0.2445947, 0.3059626, 0.4473563, 0.5885688, 0.9146014, 1.240554", \
                        "0.1030449, 0.1136908, 0.1258137, 0.1377987, 0.1651359, 0.1921934, 0.2541484, 0.3156967, 0.4573163, 0.598643, 0.9247959, 1.250801", \
                        "0.1176088, 0.1281609, 0.1402364, 0.1522174, 0.1796203, 0.2069307, 0.2689169, 0.3306413, 0.4725022, 0.6138889, 0.9402558, 1.266365", \
                        "0.1283198, 0.1388413, 0.1509084, 0.1628997, 0.1903193, 0.2174424, 0.2796425, 0.3414626, 0.4835014, 0.6250512, 0.9513539, 1.277467", \
                        "0.1359646, 0.1464075, 0.1584003, 0.1703348, 0.1977184, 0.2249204, 0.2871478, 0.3489802, 0.491111, 0.6327401, 0.9591344, 1.285158", \
                        "0.1534155, 0.1636236, 0.1753914, 0.1871374, 0.2142172, 0.2412083, 0.3033123, 0.3651382, 0.507524, 0.6493275, 0.975987, 1.302217", \
                        "0.1530021, 0.1631724, 0.1747462, 0.1862671, 0.2128825, 0.2395491, 0.3011673, 0.3627285, 0.5046629, 0.646335, 0.9733141, 1.299808" \
                    );
                }
                fall_transition ("del_8x12_ebufn_1") {
                    values ( \
                        "0.02899248, 0.03349335, 0.03869465, 0.04390935, 0.0560213, 0.06822464, 0.09668343, 0.1253618, 0.1919424, 0.258659, 0.412836, 0.5670021", \
                        "0.02899913, 0.03350539, 0.03871628, 0.04393859, 0.05606667, 0.06826753, 0.09672428, 0.1253941, 0.1919713, 0.2586866, 0.4128644, 0.5670298", \
                        "0.02903354, 0.03353807, 0.03874215, 0.04395784, 0.05607668, 0.06828398, 0.09676625, 0.1254535, 0.1920402, 0.2587666, 0.4129358, 0.5670986", \
                        "0.02943063, 0.03387076, 0.03901353, 0.0441794, 0.05623122, 0.06838804, 0.09681761, 0.1254861, 0.1921204, 0.2588585, 0.4131307, 0.5672553", \
                        "0.03131961, 0.03567408, 0.04068682, 0.04572527, 0.05746267, 0.06936599, 0.09735795, 0.1257706, 0.1921821, 0.2589123, 0.4132176, 0.5674956", \
                        "0.03298302, 0.03720317, 0.042134, 0.04711255, 0.0587899, 0.07068226, 0.09843371, 0.126635, 0.1926266, 0.2590524, 0.4132329, 0.5674641", \
                        "0.04125902, 0.04497529, 0.04933648, 0.05378422, 0.06439035, 0.07540696, 0.101947, 0.1294331, 0.1947066, 0.2609543, 0.4144893, 0.5683319", \
                        "0.05659313, 0.06037804, 0.06453792, 0.06859101, 0.07791217, 0.08750682, 0.111083, 0.1363669, 0.1985468, 0.2632883, 0.4159972, 0.5699626" \
                    );
                }
                receiver_capacitance1_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001013647, 0.001013919, 0.001014179, 0.001014379, 0.001014702, 0.001014912, 0.001015197, 0.001015355, 0.001015542, 0.001015634, 0.001015733, 0.001015779", \
                        "0.001036441, 0.001036117, 0.001035714, 0.001035286, 0.001034242, 0.001033859, 0.001033985, 0.001034059, 0.00103415, 0.001034197, 0.001034248, 0.001034273", \
                        "0.001052356, 0.001052185, 0.001051991, 0.001051791, 0.001051334, 0.001050866, 0.001049742, 0.001048593, 0.001047921, 0.001047936, 0.001047953, 0.001047962", \
                        "0.001062261, 0.001062176, 0.001062081, 0.001061986, 0.001061773, 0.001061605, 0.001061059, 0.001060556, 0.001059347, 0.001058143, 0.00105694, 0.001056942", \
                        "0.001066393, 0.001066334, 0.00106627, 0.001066207, 0.001066069, 0.001065934, 0.001065622, 0.001065313, 0.001064575, 0.00106384, 0.001062125, 0.001060782", \
                        "0.001068623, 0.001068575, 0.001068525, 0.001068477, 0.001068373, 0.001068503, 0.001068043, 0.001067818, 0.001067284, 0.001066755, 0.001065526, 0.001064291", \
                        "0.001073391, 0.001073368, 0.001073343, 0.001073348, 0.001073268, 0.00107322, 0.001073114, 0.001073013, 0.001072773, 0.00107254, 0.00107199, 0.001071442", \
                        "0.001076811, 0.001076798, 0.001076787, 0.001076777, 0.001076755, 0.001076734, 0.001076689, 0.001076647, 0.001076543, 0.001076443, 0.001076196, 0.001076219" \
                    );
                }
                receiver_capacitance1_rise ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001116533, 0.001117008, 0.001117454, 0.001117826, 0.001118465, 0.001118891, 0.001119506, 0.001119863, 0.0011203, 0.00112052, 0.001120764, 0.001120877", \
                        "0.001150536, 0.001150273, 0.001152746, 0.001150378, 0.001150518, 0.001150651, 0.001150888, 0.001151054, 0.001151284, 0.001151408, 0.001151552, 0.001151622", \
                        "0.001195071, 0.001196372, 0.0011939, 0.001193317, 0.001192105, 0.001191875, 0.001191791, 0.001191759, 0.001191743, 0.001191748, 0.001191767, 0.001191781", \
                        "0.001242035, 0.001241159, 0.001240876, 0.001240568, 0.001239926, 0.001240871, 0.001238849, 0.001238474, 0.001237516, 0.00123716, 0.001237097, 0.001237069", \
                        "0.001270574, 0.001270404, 0.001270183, 0.001270029, 0.001269487, 0.001269188, 0.001268378, 0.001268193, 0.001267544, 0.001266917, 0.00126609, 0.001264411", \
                        "0.00128825, 0.001288102, 0.001287964, 0.001287801, 0.001287454, 0.001287153, 0.001286647, 0.001286302, 0.001286103, 0.001285291, 0.001287989, 0.001282584", \
                        "0.001329924, 0.00132986, 0.001329785, 0.001329711, 0.001329538, 0.001329372, 0.001329008, 0.001328676, 0.001328307, 0.00132809, 0.001327547, 0.001326769", \
                        "0.001391898, 0.001391936, 0.001391825, 0.001391788, 0.0013917, 0.001391614, 0.001391518, 0.001391217, 0.001390788, 0.001390402, 0.001390121, 0.001389758" \
                    );
                }
                receiver_capacitance2_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001145139, 0.001144974, 0.001144827, 0.001144724, 0.001144582, 0.001144504, 0.001144428, 0.001144397, 0.001144361, 0.001144349, 0.001144342, 0.001144338", \
                        "0.001172497, 0.001172012, 0.001171601, 0.001171305, 0.001170953, 0.001170603, 0.001170131, 0.001169877, 0.001169585, 0.001169445, 0.001169296, 0.001169228", \
                        "0.001237998, 0.001236994, 0.001236097, 0.001235395, 0.001234224, 0.00123349, 0.001232529, 0.001232072, 0.001231377, 0.001231005, 0.001230599, 0.001230412", \
                        "0.001374174, 0.001375313, 0.001376218, 0.001376869, 0.001377791, 0.001378319, 0.001378813, 0.001378994, 0.001378788, 0.00137831, 0.001378378, 0.001378441", \
                        "0.001507876, 0.001517999, 0.001523954, 0.001527857, 0.001533762, 0.001537439, 0.001542227, 0.001544743, 0.00154749, 0.001548576, 0.001548992, 0.001548821", \
                        "0.001557469, 0.001552052, 0.001547375, 0.001545408, 0.001550673, 0.001560808, 0.001568806, 0.001571783, 0.001575182, 0.001576842, 0.001578618, 0.001579979", \
                        "0.001585006, 0.001585014, 0.001585021, 0.001585025, 0.001585012, 0.001584921, 0.001583944, 0.001581558, 0.00157604, 0.001577919, 0.001582187, 0.001583001", \
                        "0.001583804, 0.001583808, 0.001583811, 0.001583814, 0.00158382, 0.001583825, 0.001583835, 0.001583842, 0.001583845, 0.001583743, 0.001582551, 0.001581076" \
                    );
                }
                receiver_capacitance2_rise ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001146184, 0.001145308, 0.00114453, 0.001143916, 0.001142918, 0.001142283, 0.001141418, 0.001140942, 0.001140384, 0.001140113, 0.001139821, 0.001139687", \
                        "0.001217648, 0.001216974, 0.001216411, 0.001215776, 0.001214803, 0.001214087, 0.001213017, 0.001212379, 0.001211586, 0.001211183, 0.001210739, 0.001210532", \
                        "0.001389305, 0.001389062, 0.001388644, 0.001388142, 0.001386287, 0.001386341, 0.001386175, 0.001386038, 0.001385827, 0.001385715, 0.001385589, 0.001385524", \
                        "0.001412171, 0.001413026, 0.001413699, 0.001414232, 0.001415033, 0.001415491, 0.001416072, 0.001416611, 0.001416799, 0.001416707, 0.001416933, 0.001417036", \
                        "0.00138225, 0.001384027, 0.001385855, 0.001386579, 0.001387568, 0.001387969, 0.001388876, 0.001389115, 0.001389554, 0.001389825, 0.001389964, 0.00139101", \
                        "0.00136946, 0.001368495, 0.001367786, 0.001367829, 0.001369912, 0.001370911, 0.001371588, 0.001372047, 0.00137218, 0.00137278, 0.001371963, 0.001373683", \
                        "0.001331615, 0.001331643, 0.001331664, 0.001331665, 0.001331569, 0.001331318, 0.00133056, 0.001330457, 0.001331632, 0.001331876, 0.001332214, 0.001332701", \
                        "0.001270073, 0.001270095, 0.001270119, 0.001270141, 0.001270192, 0.001270238, 0.001270346, 0.001270415, 0.001270378, 0.001270239, 0.001270562, 0.001270938" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_8x12_ebufn_1") {
                    values ( \
                        "0.07501185, 0.08870019, 0.1044868, 0.1202562, 0.1566445, 0.1930011, 0.2769303, 0.3608211, 0.5545666, 0.748283, 1.195762, 1.643226", \
                        "0.07504455, 0.08873522, 0.1045227, 0.1202906, 0.1566746, 0.1930345, 0.2769624, 0.3608523, 0.554597, 0.7483138, 1.195792, 1.643256", \
                        "0.07504066, 0.08874559, 0.1045479, 0.1203346, 0.1567645, 0.1931226, 0.2770313, 0.3609315, 0.5546731, 0.7483872, 1.195863, 1.643327", \
                        "0.07526575, 0.08892434, 0.1046749, 0.1204122, 0.1567634, 0.1930362, 0.2770887, 0.3610223, 0.554822, 0.7485739, 1.196039, 1.643495", \
                        "0.07559026, 0.08929235, 0.1050344, 0.120772, 0.1570932, 0.1934123, 0.2772101, 0.3610248, 0.5548459, 0.7486157, 1.196203, 1.643699", \
                        "0.07568059, 0.08934867, 0.105143, 0.1209669, 0.1573489, 0.193652, 0.2774872, 0.3612637, 0.5548719, 0.7486408, 1.196224, 1.643793", \
                        "0.0771096, 0.09035988, 0.1058688, 0.1214731, 0.1577366, 0.1940663, 0.2780198, 0.3619832, 0.5555706, 0.7491738, 1.196525, 1.643932", \
                        "0.08446867, 0.09614672, 0.1102485, 0.1248658, 0.1597765, 0.1954951, 0.2789315, 0.3626996, 0.5563922, 0.7501494, 1.197394, 1.644831" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.05662716, 0.06051926, 0.06490715, 0.06921025, 0.07894527, 0.08851411, 0.1103496, 0.1320469, 0.1820418, 0.2319865, 0.3473141, 0.4626183", \
                        "0.06214983, 0.06603526, 0.07041297, 0.07470613, 0.08442016, 0.09397535, 0.1158115, 0.1375087, 0.1875038, 0.2374485, 0.3527761, 0.4680803", \
                        "0.07595115, 0.07983731, 0.08421602, 0.08850992, 0.09822599, 0.1077781, 0.1295779, 0.151242, 0.2012144, 0.2511598, 0.366487, 0.481791", \
                        "0.1022296, 0.1062171, 0.1106808, 0.1150339, 0.1248314, 0.134426, 0.156258, 0.1779267, 0.2278303, 0.2777045, 0.3929252, 0.5082368", \
                        "0.1253374, 0.1294172, 0.1339752, 0.1384144, 0.148378, 0.1580982, 0.1801352, 0.2018685, 0.2518037, 0.3016528, 0.4167349, 0.5319588", \
                        "0.1447968, 0.1489819, 0.1536355, 0.1581511, 0.1682393, 0.1780372, 0.2001592, 0.2219969, 0.2720856, 0.3219527, 0.4370865, 0.5521345", \
                        "0.2146012, 0.2193214, 0.2244528, 0.2293428, 0.2400491, 0.2502564, 0.2728989, 0.2949486, 0.3452121, 0.3952405, 0.5106128, 0.6257728", \
                        "0.3363809, 0.3422122, 0.3484015, 0.3541599, 0.3663676, 0.3776043, 0.4016512, 0.4244292, 0.4753435, 0.5255304, 0.6409414, 0.7561886" \
                    );
                }
                cell_rise ("del_8x12_ebufn_1") {
                    values ( \
                        "0.07214128, 0.08208682, 0.09356256, 0.1050297, 0.1315014, 0.1579591, 0.2190571, 0.2801398, 0.4212303, 0.5623106, 0.8882142, 1.214114", \
                        "0.07836438, 0.0883048, 0.09977972, 0.1112462, 0.137717, 0.1641741, 0.2252721, 0.2863547, 0.4274447, 0.5685251, 0.8944285, 1.220328", \
                        "0.09148246, 0.1014122, 0.1128661, 0.1243154, 0.150744, 0.1771945, 0.2382892, 0.2993696, 0.4404585, 0.5815388, 0.9074421, 1.233341", \
                        "0.1189432, 0.1289129, 0.1403884, 0.1518444, 0.1782911, 0.2048508, 0.2657914, 0.3268472, 0.4678671, 0.6088928, 0.9347983, 1.260699", \
                        "0.1474032, 0.15856, 0.1708916, 0.1826347, 0.2091922, 0.2356673, 0.2967779, 0.3578674, 0.4989254, 0.6399483, 0.9656752, 1.291538", \
                        "0.1723586, 0.184761, 0.1983344, 0.2112989, 0.2395945, 0.2663026, 0.3275207, 0.3886705, 0.5297961, 0.6708528, 0.996622, 1.322348", \
                        "0.2629173, 0.2812524, 0.3007029, 0.3187505, 0.356739, 0.3912388, 0.4631442, 0.5286368, 0.6709871, 0.812416, 1.138565, 1.464475", \
                        "0.3993672, 0.4302452, 0.4624436, 0.491806, 0.5518225, 0.6042179, 0.7076727, 0.7965811, 0.9740322, 1.131144, 1.463166, 1.790125" \
                    );
                }
                fall_transition ("del_8x12_ebufn_1") {
                    values ( \
                        "0.02851999, 0.03314695, 0.03844456, 0.04373131, 0.05594332, 0.0681967, 0.09669639, 0.1253791, 0.1919512, 0.2586612, 0.412836, 0.5670022", \
                        "0.0285234, 0.03314735, 0.03845941, 0.04375094, 0.05597637, 0.06824175, 0.09673426, 0.125415, 0.1919825, 0.2586915, 0.4128636, 0.56703", \
                        "0.02853467, 0.0331576, 0.03846801, 0.04375941, 0.05597785, 0.06825329, 0.09678108, 0.1254856, 0.192066, 0.258758, 0.4129276, 0.5670933", \
                        "0.02928264, 0.03383648, 0.0390764, 0.04430483, 0.05641091, 0.06858069, 0.09694162, 0.1255726, 0.1921471, 0.2588723, 0.4130868, 0.5672809", \
                        "0.03016091, 0.03468033, 0.03988958, 0.04509628, 0.0571904, 0.06929288, 0.09749878, 0.125995, 0.1923264, 0.2589576, 0.4132198, 0.5675164", \
                        "0.03113294, 0.03556473, 0.04068431, 0.04581965, 0.05776689, 0.06981957, 0.09801354, 0.1264035, 0.1926225, 0.2591581, 0.4132671, 0.5675221", \
                        "0.03583769, 0.03999479, 0.04479721, 0.04962987, 0.06094328, 0.07247422, 0.09978227, 0.1277249, 0.193453, 0.2598833, 0.4138318, 0.5680004", \
                        "0.0447402, 0.04885189, 0.05350542, 0.05809788, 0.06866709, 0.07939326, 0.1049968, 0.1316052, 0.195461, 0.2609385, 0.4142387, 0.5683349" \
                    );
                }
                receiver_capacitance1_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001635225, 0.001634676, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677", \
                        "0.001677081, 0.001676285, 0.001675356, 0.001674422, 0.001672395, 0.001671133, 0.001671133, 0.001671133, 0.001671134, 0.001671134, 0.001671134, 0.001671134", \
                        "0.001701698, 0.00170134, 0.001700941, 0.00170054, 0.00169965, 0.001698759, 0.001700482, 0.001694647, 0.001693347, 0.001693347, 0.001693347, 0.001693347", \
                        "0.001716463, 0.001716311, 0.001716135, 0.00171596, 0.001715572, 0.001715201, 0.001714289, 0.001713398, 0.001711285, 0.001709179, 0.001707099, 0.001707099", \
                        "0.001722789, 0.00172272, 0.001722593, 0.001722489, 0.001722254, 0.001722019, 0.001721476, 0.001720934, 0.001719663, 0.001718395, 0.001715477, 0.001713199", \
                        "0.00173283, 0.001726378, 0.001726305, 0.001726232, 0.001726065, 0.001725898, 0.00172551, 0.001725119, 0.001724209, 0.001723321, 0.001721249, 0.001719212", \
                        "0.001750033, 0.001749943, 0.001749848, 0.00174975, 0.001749553, 0.001749356, 0.001735771, 0.001735607, 0.001735208, 0.00173481, 0.001733875, 0.001732944", \
                        "0.001775007, 0.001774952, 0.001774894, 0.001774836, 0.001774728, 0.001774619, 0.001774411, 0.001774203, 0.001751088, 0.001750914, 0.001750484, 0.001750481" \
                    );
                }
                receiver_capacitance2_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.002263761, 0.002263609, 0.002263609, 0.002263608, 0.002263608, 0.002263608, 0.002263608, 0.002263607, 0.002263607, 0.002263607, 0.002263607, 0.002263607", \
                        "0.002426896, 0.002426785, 0.002426674, 0.002426568, 0.00242629, 0.002426029, 0.002426029, 0.002426028, 0.002426028, 0.002426028, 0.002426028, 0.002426028", \
                        "0.002624907, 0.002624809, 0.002624698, 0.002624585, 0.002624335, 0.002624072, 0.002623493, 0.002622825, 0.002622304, 0.002622304, 0.002622304, 0.002622304", \
                        "0.002850149, 0.002850754, 0.002851194, 0.002851483, 0.002851852, 0.00285201, 0.002851981, 0.00285174, 0.002850838, 0.002849763, 0.002848256, 0.002848318", \
                        "0.002908616, 0.002907008, 0.002906415, 0.00290722, 0.002911766, 0.00291422, 0.002914955, 0.002915072, 0.002914984, 0.002914754, 0.002914014, 0.002913341", \
                        "0.002931782, 0.002922732, 0.002921974, 0.002921014, 0.002918727, 0.002917617, 0.002920414, 0.002922586, 0.002922907, 0.002922822, 0.002922422, 0.002921882", \
                        "0.003018818, 0.003016266, 0.003010802, 0.003002061, 0.002970001, 0.002929986, 0.002924561, 0.002924279, 0.002922996, 0.002922513, 0.002923938, 0.002923889", \
                        "0.003000013, 0.003000005, 0.002999992, 0.002999971, 0.002999771, 0.002998863, 0.002988689, 0.002961132, 0.002913682, 0.002913645, 0.002913356, 0.002912917" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_8x12_ebufn_1") {
                    values ( \
                        "0.07501292, 0.08869648, 0.1044819, 0.1202512, 0.1566424, 0.193, 0.2769304, 0.3608211, 0.5545666, 0.748283, 1.195762, 1.643226", \
                        "0.07504763, 0.08873137, 0.1045179, 0.1202853, 0.1566771, 0.1930329, 0.2769625, 0.3608528, 0.5545973, 0.7483131, 1.195792, 1.643256", \
                        "0.0750941, 0.08876183, 0.1045537, 0.1203353, 0.1567463, 0.1931106, 0.2770448, 0.3609306, 0.5546715, 0.7483862, 1.195863, 1.643327", \
                        "0.07804406, 0.09090022, 0.1059435, 0.1211623, 0.156888, 0.1930498, 0.2771115, 0.3610123, 0.5547977, 0.7485541, 1.196029, 1.643495", \
                        "0.08603609, 0.09790973, 0.1119887, 0.126351, 0.1603135, 0.1950607, 0.2772585, 0.3610228, 0.5548231, 0.7485974, 1.196192, 1.643683", \
                        "0.09645933, 0.1080045, 0.1210395, 0.134463, 0.1667373, 0.2000967, 0.2797149, 0.3615933, 0.5548633, 0.7486376, 1.196222, 1.643822", \
                        "0.1429233, 0.1556551, 0.1698131, 0.1836109, 0.2144767, 0.2445732, 0.3134214, 0.3865358, 0.565301, 0.7518619, 1.196304, 1.64394", \
                        "0.2413625, 0.2571883, 0.2743686, 0.2907289, 0.3261503, 0.3595732, 0.4322475, 0.5017212, 0.6578329, 0.8203582, 1.226256, 1.653861" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
