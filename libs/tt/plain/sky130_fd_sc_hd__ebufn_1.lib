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
                        "0.08087373, 0.08502187, 0.0895716, 0.09402303, 0.1039692, 0.1136589, 0.1356523, 0.1574342, 0.2075255, 0.2575161, 0.3728922, 0.4882182", \
                        "0.09415772, 0.09830737, 0.1029, 0.1073471, 0.1172843, 0.1269638, 0.1488601, 0.1706511, 0.220759, 0.2707567, 0.386141, 0.5014709", \
                        "0.1251091, 0.1292922, 0.1339252, 0.1384101, 0.1484214, 0.1581679, 0.1801895, 0.2019806, 0.2518485, 0.3017681, 0.417194, 0.5325401", \
                        "0.1555982, 0.1599432, 0.164736, 0.1693596, 0.1795847, 0.1894137, 0.2115209, 0.2333273, 0.2832348, 0.3331795, 0.4484184, 0.5637009", \
                        "0.1813024, 0.185757, 0.1906488, 0.1953481, 0.2057335, 0.2157311, 0.2381708, 0.2601004, 0.3099639, 0.3598969, 0.4750891, 0.5902958", \
                        "0.2723959, 0.2774865, 0.2829155, 0.2880173, 0.2990259, 0.3094002, 0.3322059, 0.3543225, 0.4047024, 0.4545068, 0.5701363, 0.6852101", \
                        "0.4212161, 0.42776, 0.4346004, 0.4408603, 0.4537865, 0.4653349, 0.4894885, 0.512121, 0.5626284, 0.6125498, 0.727735, 0.8423684" \
                    );
                }
                cell_rise ("del_8x12_ebufn_1") {
                    values ( \
                        "0.0899442, 0.1005943, 0.1126645, 0.1245693, 0.1517008, 0.1785509, 0.2401281, 0.3014487, 0.4427946, 0.5839888, 0.9100064, 1.235955", \
                        "0.09411234, 0.10477, 0.1168703, 0.1288101, 0.1560186, 0.1829295, 0.2445947, 0.3059626, 0.4473563, 0.5885688, 0.9146014, 1.240554", \
                        "0.1029636, 0.1136102, 0.125736, 0.1377394, 0.1651136, 0.1921934, 0.2541484, 0.3156967, 0.4573163, 0.598643, 0.9247959, 1.250801", \
                        "0.1174973, 0.1280643, 0.1401479, 0.1521354, 0.179581, 0.2069307, 0.2689169, 0.3306413, 0.4725022, 0.6138889, 0.9402558, 1.266365", \
                        "0.1282858, 0.1387206, 0.150789, 0.1627994, 0.1902464, 0.2174095, 0.2796425, 0.3414626, 0.4835014, 0.6250512, 0.9513539, 1.277467", \
                        "0.1359322, 0.1463725, 0.1583633, 0.1701987, 0.1976223, 0.2248539, 0.2871478, 0.3489802, 0.491111, 0.6327401, 0.9591344, 1.285158", \
                        "0.1533876, 0.1635937, 0.1753568, 0.1871003, 0.2141707, 0.2409991, 0.3031905, 0.3651038, 0.507524, 0.6493275, 0.975987, 1.302217", \
                        "0.1529838, 0.1631541, 0.1747251, 0.1862374, 0.2128515, 0.2395083, 0.3011067, 0.3624208, 0.5045269, 0.646335, 0.9733141, 1.299808" \
                    );
                }
                fall_transition ("del_8x12_ebufn_1") {
                    values ( \
                        "0.02899248, 0.03349335, 0.03869465, 0.04390935, 0.0560213, 0.06822464, 0.09668343, 0.1253618, 0.1919424, 0.258659, 0.412836, 0.5670021", \
                        "0.02899925, 0.03351043, 0.03875099, 0.04396856, 0.05607488, 0.06826753, 0.09672428, 0.1253941, 0.1919713, 0.2586866, 0.4128644, 0.5670298", \
                        "0.02904239, 0.03354449, 0.03874823, 0.04396512, 0.0560865, 0.06828585, 0.0968095, 0.1255003, 0.1920402, 0.2587666, 0.4129358, 0.5670986", \
                        "0.02943407, 0.03387092, 0.03902182, 0.04418466, 0.05623605, 0.06838804, 0.09681291, 0.1255093, 0.1921767, 0.2589418, 0.4131307, 0.5672553", \
                        "0.03132268, 0.035683, 0.04069407, 0.04573069, 0.05745834, 0.0693784, 0.09736874, 0.125793, 0.1923477, 0.2590199, 0.4133575, 0.5674956", \
                        "0.03299065, 0.03720876, 0.04213456, 0.04712005, 0.05879385, 0.07068247, 0.09844836, 0.1266498, 0.1927334, 0.2592424, 0.413354, 0.5676919", \
                        "0.04126214, 0.04497529, 0.04933574, 0.05378558, 0.06438766, 0.07539811, 0.1019347, 0.1294582, 0.1947499, 0.2611694, 0.4148302, 0.5686954", \
                        "0.05659127, 0.06037228, 0.0645323, 0.0685647, 0.07790616, 0.08749287, 0.1110937, 0.1363713, 0.1985837, 0.2632815, 0.416038, 0.5705896" \
                    );
                }
                receiver_capacitance1_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001013647, 0.001013919, 0.001014179, 0.001014379, 0.001014702, 0.001014912, 0.001015197, 0.001015355, 0.001015542, 0.001015634, 0.001015733, 0.001015779", \
                        "0.001036205, 0.001035847, 0.001035918, 0.001033647, 0.001033772, 0.001033859, 0.001033985, 0.001034059, 0.00103415, 0.001034197, 0.001034248, 0.001034273", \
                        "0.001052247, 0.001052075, 0.001051868, 0.001051658, 0.001051163, 0.001050646, 0.001047873, 0.001047893, 0.001047921, 0.001047936, 0.001047953, 0.001047962", \
                        "0.001062208, 0.001062123, 0.001062026, 0.001061927, 0.001061696, 0.001061605, 0.001060918, 0.001060367, 0.001057603, 0.001056938, 0.00105694, 0.001056942", \
                        "0.001066364, 0.001066304, 0.001066238, 0.001066174, 0.001066026, 0.00106588, 0.001065541, 0.001065892, 0.001063291, 0.001062629, 0.001061112, 0.001060782", \
                        "0.001068605, 0.001068557, 0.001068505, 0.001068455, 0.001068344, 0.001068234, 0.00106838, 0.001067736, 0.001066193, 0.001065712, 0.001066933, 0.001063523", \
                        "0.001073391, 0.001073368, 0.001073344, 0.001073322, 0.001073268, 0.001073218, 0.001073241, 0.001072989, 0.001072729, 0.001071736, 0.001071238, 0.001070754", \
                        "0.001076813, 0.001076803, 0.001076795, 0.001076784, 0.001076762, 0.001076743, 0.001076695, 0.001076647, 0.001076534, 0.001076419, 0.001076154, 0.001075286" \
                    );
                }
                receiver_capacitance1_rise ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001116533, 0.001117008, 0.001117454, 0.001117826, 0.001118465, 0.001118891, 0.001119506, 0.001119863, 0.0011203, 0.00112052, 0.001120764, 0.001120877", \
                        "0.001150253, 0.001150273, 0.001152746, 0.001150378, 0.001150518, 0.001150651, 0.001150888, 0.001151054, 0.001151284, 0.001151408, 0.001151552, 0.001151622", \
                        "0.001193009, 0.001192775, 0.001192491, 0.00119231, 0.001191949, 0.001191875, 0.001191791, 0.001191759, 0.001191743, 0.001191748, 0.001191767, 0.001191781", \
                        "0.001240202, 0.001240165, 0.00124003, 0.00123979, 0.001239619, 0.001240871, 0.001238849, 0.001238474, 0.001237516, 0.00123716, 0.001237097, 0.001237069", \
                        "0.001270219, 0.00126957, 0.001269509, 0.001269403, 0.001269067, 0.001268937, 0.001268378, 0.001268193, 0.001267544, 0.001266917, 0.00126609, 0.001264411", \
                        "0.001288071, 0.001287944, 0.001287832, 0.001287133, 0.001286995, 0.001286928, 0.001286647, 0.001286302, 0.001286103, 0.001285291, 0.001287989, 0.001282584", \
                        "0.001329863, 0.001329849, 0.001329708, 0.001329625, 0.00132944, 0.001328928, 0.001328725, 0.001328598, 0.001328307, 0.00132809, 0.001327547, 0.001326769", \
                        "0.00139196, 0.00139184, 0.001391798, 0.001391755, 0.001391656, 0.001391559, 0.001391339, 0.001390751, 0.001390566, 0.001390402, 0.001390121, 0.001389758" \
                    );
                }
                receiver_capacitance2_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001145139, 0.001144974, 0.001144827, 0.001144724, 0.001144582, 0.001144504, 0.001144428, 0.001144397, 0.001144361, 0.001144349, 0.001144342, 0.001144338", \
                        "0.001172527, 0.001172053, 0.001171981, 0.001171525, 0.001170962, 0.001170603, 0.001170131, 0.001169877, 0.001169585, 0.001169445, 0.001169296, 0.001169228", \
                        "0.001238009, 0.001237006, 0.00123611, 0.001235409, 0.001234242, 0.001233517, 0.001232743, 0.001232123, 0.001231377, 0.001231005, 0.001230599, 0.001230412", \
                        "0.001374158, 0.001375299, 0.00137621, 0.001376853, 0.001377761, 0.001378319, 0.001378779, 0.001378886, 0.001378179, 0.001378226, 0.001378378, 0.001378441", \
                        "0.001507867, 0.001517985, 0.001523939, 0.00152784, 0.00153374, 0.001537411, 0.001542188, 0.001544696, 0.001546808, 0.001547746, 0.001549575, 0.001548821", \
                        "0.001557462, 0.001552046, 0.001547371, 0.001545407, 0.001550673, 0.001560803, 0.001568799, 0.001571774, 0.001575137, 0.001576817, 0.001578594, 0.001579349", \
                        "0.001585006, 0.001585014, 0.001585021, 0.001585025, 0.001585012, 0.001584921, 0.001583944, 0.001581556, 0.001576039, 0.001577963, 0.001582208, 0.001582962", \
                        "0.001583804, 0.001583807, 0.00158381, 0.001583814, 0.00158382, 0.001583825, 0.001583835, 0.001583842, 0.001583846, 0.001583745, 0.001582553, 0.001581099" \
                    );
                }
                receiver_capacitance2_rise ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001146184, 0.001145308, 0.00114453, 0.001143916, 0.001142918, 0.001142283, 0.001141418, 0.001140942, 0.001140384, 0.001140113, 0.001139821, 0.001139687", \
                        "0.00121764, 0.001216974, 0.001216411, 0.001215776, 0.001214803, 0.001214087, 0.001213017, 0.001212379, 0.001211586, 0.001211183, 0.001210739, 0.001210532", \
                        "0.001387134, 0.001387162, 0.001387117, 0.001386839, 0.001386408, 0.001386341, 0.001386175, 0.001386038, 0.001385827, 0.001385715, 0.001385589, 0.001385524", \
                        "0.001412307, 0.001413018, 0.001413688, 0.001414289, 0.001414958, 0.001415491, 0.001416072, 0.001416611, 0.001416799, 0.001416707, 0.001416933, 0.001417036", \
                        "0.001382421, 0.001384099, 0.001385827, 0.001386593, 0.001387573, 0.001388024, 0.001388876, 0.001389115, 0.001389554, 0.001389825, 0.001389964, 0.00139101", \
                        "0.001369507, 0.001368512, 0.001367768, 0.001367929, 0.001369957, 0.001370863, 0.001371588, 0.001372047, 0.00137218, 0.00137278, 0.001371963, 0.001373683", \
                        "0.00133163, 0.001331659, 0.001331679, 0.001331684, 0.001331587, 0.001331413, 0.001330613, 0.001330458, 0.001331632, 0.001331876, 0.001332214, 0.001332701", \
                        "0.001270081, 0.001270104, 0.001270129, 0.001270154, 0.001270207, 0.001270261, 0.001270373, 0.00127058, 0.001270454, 0.001270239, 0.001270562, 0.001270938" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_8x12_ebufn_1") {
                    values ( \
                        "0.07501185, 0.08870019, 0.1044868, 0.1202562, 0.1566445, 0.1930011, 0.2769303, 0.3608211, 0.5545666, 0.748283, 1.195762, 1.643226", \
                        "0.07504716, 0.08873522, 0.1045227, 0.1202906, 0.1566746, 0.1930345, 0.2769624, 0.3608523, 0.554597, 0.7483138, 1.195792, 1.643256", \
                        "0.0751086, 0.08881426, 0.1046035, 0.1203745, 0.1567567, 0.1931226, 0.2770313, 0.3609315, 0.5546731, 0.7483872, 1.195863, 1.643327", \
                        "0.07536981, 0.08900259, 0.1047469, 0.1204898, 0.1567788, 0.1930362, 0.2770887, 0.3610223, 0.554822, 0.7485739, 1.196039, 1.643495", \
                        "0.07560626, 0.08940617, 0.1051453, 0.1208453, 0.157161, 0.1934369, 0.2772101, 0.3610248, 0.5548459, 0.7486157, 1.196203, 1.643699", \
                        "0.07570927, 0.08937806, 0.1051649, 0.1210406, 0.1574361, 0.1936789, 0.2774872, 0.3612637, 0.5548719, 0.7486408, 1.196224, 1.643793", \
                        "0.07714195, 0.0904001, 0.1059045, 0.121514, 0.1577629, 0.1942302, 0.2781582, 0.3620275, 0.5555706, 0.7491738, 1.196525, 1.643932", \
                        "0.08448778, 0.09617114, 0.1102791, 0.1249076, 0.1598256, 0.195536, 0.278997, 0.3630895, 0.5565642, 0.7501494, 1.197394, 1.644831" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                cell_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.05662451, 0.06051926, 0.06490715, 0.06921025, 0.07894527, 0.08851411, 0.1103496, 0.1320469, 0.1820418, 0.2319865, 0.3473141, 0.4626183", \
                        "0.06213921, 0.06602485, 0.07036474, 0.07466921, 0.08440569, 0.09397535, 0.1158115, 0.1375087, 0.1875038, 0.2374485, 0.3527761, 0.4680803", \
                        "0.07593954, 0.07982648, 0.08420541, 0.08849946, 0.09821597, 0.1077678, 0.1295246, 0.1512224, 0.2012144, 0.2511598, 0.366487, 0.481791", \
                        "0.1022152, 0.106203, 0.1106671, 0.1150206, 0.1248184, 0.134426, 0.1562422, 0.1779087, 0.2277046, 0.2775985, 0.3929252, 0.5082368", \
                        "0.1253237, 0.1294041, 0.1339624, 0.1384015, 0.1483634, 0.1580836, 0.1801159, 0.2016614, 0.2515978, 0.3015197, 0.4166889, 0.5319588", \
                        "0.1447846, 0.14897, 0.1536232, 0.1581387, 0.168226, 0.1780229, 0.2001424, 0.2219753, 0.2718414, 0.3217236, 0.4368773, 0.5521261", \
                        "0.2145939, 0.219315, 0.2244457, 0.2293353, 0.2400404, 0.2502463, 0.2728851, 0.2949309, 0.3451853, 0.3952078, 0.510283, 0.6255038", \
                        "0.3363753, 0.3422136, 0.3484023, 0.3541611, 0.3663692, 0.3776038, 0.4016444, 0.4244163, 0.475321, 0.5254917, 0.6408934, 0.7561232" \
                    );
                }
                cell_rise ("del_8x12_ebufn_1") {
                    values ( \
                        "0.07214128, 0.08208682, 0.09356256, 0.1050297, 0.1315014, 0.1579591, 0.2190571, 0.2801398, 0.4212303, 0.5623106, 0.8882142, 1.214114", \
                        "0.07835956, 0.0883048, 0.09977972, 0.1112462, 0.137717, 0.1641741, 0.2252721, 0.2863547, 0.4274447, 0.5685251, 0.8944285, 1.220328", \
                        "0.09140922, 0.1013513, 0.1128208, 0.1242789, 0.1507389, 0.1771945, 0.2382892, 0.2993696, 0.4404585, 0.5815388, 0.9074421, 1.233341", \
                        "0.118852, 0.1288327, 0.1403143, 0.1517821, 0.1782623, 0.2048508, 0.2657914, 0.3268472, 0.4678671, 0.6088928, 0.9347983, 1.260699", \
                        "0.1472743, 0.1584466, 0.170789, 0.1825506, 0.2091419, 0.2356446, 0.2967779, 0.3578674, 0.4989254, 0.6399483, 0.9656752, 1.291538", \
                        "0.1723234, 0.1846245, 0.1982123, 0.2111907, 0.2395179, 0.2662519, 0.3275207, 0.3886705, 0.5297961, 0.6708528, 0.996622, 1.322348", \
                        "0.2628697, 0.2812125, 0.3004865, 0.3185441, 0.3565866, 0.3911179, 0.4630895, 0.5286368, 0.6709871, 0.812416, 1.138565, 1.464475", \
                        "0.3993031, 0.4301913, 0.4623826, 0.4917576, 0.5514586, 0.6039251, 0.7074556, 0.7964442, 0.9740322, 1.131144, 1.463166, 1.790125" \
                    );
                }
                fall_transition ("del_8x12_ebufn_1") {
                    values ( \
                        "0.02852611, 0.03314695, 0.03844456, 0.04373131, 0.05594332, 0.0681967, 0.09669639, 0.1253791, 0.1919512, 0.2586612, 0.412836, 0.5670022", \
                        "0.02853297, 0.03315537, 0.03849381, 0.04378575, 0.05598619, 0.06824175, 0.09673426, 0.125415, 0.1919825, 0.2586915, 0.4128636, 0.56703", \
                        "0.02854489, 0.03317067, 0.03847786, 0.04376587, 0.05599596, 0.06826432, 0.09684722, 0.1254986, 0.192066, 0.258758, 0.4129276, 0.5670933", \
                        "0.02929337, 0.03384814, 0.03908359, 0.04431505, 0.05642319, 0.06858069, 0.09696408, 0.1255745, 0.1922721, 0.2590014, 0.4130868, 0.5672809", \
                        "0.03016989, 0.03468757, 0.03989623, 0.04510504, 0.0571934, 0.06930004, 0.09751677, 0.1262041, 0.1924434, 0.2591149, 0.4133599, 0.5675164", \
                        "0.03114279, 0.03557555, 0.04069124, 0.04583176, 0.05776601, 0.06983277, 0.09800684, 0.1264213, 0.1928183, 0.2593583, 0.4134307, 0.5676756", \
                        "0.03584776, 0.04000542, 0.04480777, 0.04963712, 0.06095285, 0.07247771, 0.0997949, 0.1277491, 0.1934556, 0.259875, 0.4141207, 0.5680929", \
                        "0.04474197, 0.04885437, 0.05350413, 0.05809627, 0.06867014, 0.07938619, 0.1049956, 0.1316122, 0.1954881, 0.2609277, 0.4142701, 0.5684393" \
                    );
                }
                receiver_capacitance1_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.001634676, 0.001634676, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677, 0.001634677", \
                        "0.001676156, 0.001675337, 0.001674856, 0.001671133, 0.001671133, 0.001671133, 0.001671133, 0.001671133, 0.001671134, 0.001671134, 0.001671134, 0.001671134", \
                        "0.001701277, 0.001700921, 0.001700514, 0.00170011, 0.001699174, 0.001698229, 0.001693347, 0.001693347, 0.001693347, 0.001693347, 0.001693347, 0.001693347", \
                        "0.001716267, 0.001716112, 0.001715939, 0.001716192, 0.001715357, 0.001715201, 0.001713994, 0.001713037, 0.001708271, 0.001707099, 0.001707099, 0.001707099", \
                        "0.00172268, 0.001722589, 0.001722484, 0.001722377, 0.001722129, 0.001721881, 0.001721303, 0.001718567, 0.001717432, 0.001716302, 0.001713719, 0.001713199", \
                        "0.001731874, 0.001726309, 0.001726232, 0.001726158, 0.001725984, 0.001725804, 0.00172539, 0.001724971, 0.001722337, 0.001721542, 0.001723335, 0.00171795", \
                        "0.001749858, 0.001749776, 0.001749038, 0.001749009, 0.001748942, 0.001748929, 0.001735731, 0.001735548, 0.00173512, 0.001734688, 0.001732612, 0.001731805", \
                        "0.001774895, 0.001774848, 0.001774797, 0.001774749, 0.001774135, 0.001774105, 0.001774032, 0.001773961, 0.00175115, 0.001750862, 0.001750409, 0.001749951" \
                    );
                }
                receiver_capacitance2_fall ("del_8x12_ebufn_1") {
                    values ( \
                        "0.002263609, 0.002263609, 0.002263609, 0.002263608, 0.002263608, 0.002263608, 0.002263608, 0.002263607, 0.002263607, 0.002263607, 0.002263607, 0.002263607", \
                        "0.00242677, 0.002426674, 0.002426261, 0.00242603, 0.00242603, 0.002426029, 0.002426029, 0.002426028, 0.002426028, 0.002426028, 0.002426028, 0.002426028", \
                        "0.00262479, 0.00262469, 0.00262458, 0.002624466, 0.002624191, 0.00262393, 0.002622303, 0.002622303, 0.002622304, 0.002622304, 0.002622304, 0.002622304", \
                        "0.002850052, 0.002850655, 0.002851096, 0.002851384, 0.002851743, 0.00285201, 0.002851823, 0.002851546, 0.002848952, 0.002848126, 0.002848256, 0.002848318", \
                        "0.002908583, 0.002906977, 0.002906386, 0.002907192, 0.002911733, 0.002914183, 0.002914908, 0.002914438, 0.002914382, 0.002914103, 0.002913847, 0.002913341", \
                        "0.002931659, 0.002922717, 0.002921958, 0.002920997, 0.00291871, 0.002917599, 0.002920392, 0.002922556, 0.002922456, 0.002922385, 0.002922046, 0.002921517", \
                        "0.003018779, 0.003016224, 0.003010556, 0.0030018, 0.00296975, 0.002929801, 0.002924554, 0.002924269, 0.002922981, 0.002922492, 0.002923656, 0.002923573", \
                        "0.003000001, 0.002999991, 0.00299998, 0.00299996, 0.002999688, 0.002998781, 0.002988587, 0.002961053, 0.002913678, 0.002913638, 0.002913345, 0.002912902" \
                    );
                }
                related_pin : "TE_B";
                rise_transition ("del_8x12_ebufn_1") {
                    values ( \
                        "0.07501292, 0.08869648, 0.1044819, 0.1202512, 0.1566424, 0.193, 0.2769304, 0.3608211, 0.5545666, 0.748283, 1.195762, 1.643226", \
                        "0.07504633, 0.08873137, 0.1045179, 0.1202853, 0.1566771, 0.1930329, 0.2769625, 0.3608528, 0.5545973, 0.7483131, 1.195792, 1.643256", \
                        "0.07517233, 0.08883563, 0.1046085, 0.1203596, 0.1567671, 0.1931106, 0.2770448, 0.3609306, 0.5546715, 0.7483862, 1.195863, 1.643327", \
                        "0.07818829, 0.09098882, 0.1060248, 0.1212383, 0.1569137, 0.1930498, 0.2771115, 0.3610123, 0.5547977, 0.7485541, 1.196029, 1.643495", \
                        "0.08621251, 0.09806215, 0.1121085, 0.1264573, 0.1603621, 0.1950977, 0.2772585, 0.3610228, 0.5548231, 0.7485974, 1.196192, 1.643683", \
                        "0.0964992, 0.1081424, 0.1211535, 0.1346007, 0.1667807, 0.2001102, 0.2797149, 0.3615933, 0.5548633, 0.7486376, 1.196222, 1.643822", \
                        "0.1429649, 0.1557076, 0.1700861, 0.1838432, 0.2146804, 0.2447464, 0.3134956, 0.3865358, 0.565301, 0.7518619, 1.196304, 1.64394", \
                        "0.2414222, 0.2571874, 0.2744315, 0.2907617, 0.3265198, 0.3599057, 0.4324147, 0.5019335, 0.6578329, 0.8203582, 1.226256, 1.653861" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
