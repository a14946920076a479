/* elt_inv_x1_eq1_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x1_eq1_tt") {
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
    lu_table_template ("del_15x17_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.008031797, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.03603948, 0.04665575, 0.0678883, 0.1245862, 0.181284");
    }
    cell ("elt_inv_x1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (11 and 55 of 288), 13 x 13 (2 and 7 of 1152), 15 x 17 (0 and 0 of 1792) */
        area : 3.7536;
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00952062; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.000% rise, +0.000% fall */
            capacitance : 0.003273244;
            fall_capacitance : 0.003273191;
            rise_capacitance : 0.003273244;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.181284;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* side states none; slowest at the reference point: cell_rise none fall, cell_fall none rise; largest receiver capacitance there: rise none, fall none */
                cell_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.007622153, 0.008397239, 0.009018145, 0.01061087, 0.01215675, 0.01418815, 0.01620185, 0.01819039, 0.02019299, 0.02552751, 0.03085305, 0.04149236, 0.05568872, 0.0698811, 0.09826119, 0.1740366, 0.2498091", \
                        "0.008926244, 0.009968452, 0.01087879, 0.01291581, 0.01456569, 0.01659909, 0.01861555, 0.0206224, 0.02262294, 0.02795053, 0.03325071, 0.04389242, 0.05809032, 0.0722832, 0.1006648, 0.1764398, 0.2522141", \
                        "0.009817579, 0.01107986, 0.0121829, 0.01464508, 0.01668356, 0.01902102, 0.02105049, 0.02305563, 0.02505568, 0.03038315, 0.03569959, 0.04629828, 0.06049487, 0.07468943, 0.1030703, 0.1788471, 0.2546198", \
                        "0.01105868, 0.01274156, 0.01420567, 0.01750292, 0.02021202, 0.02329978, 0.02599713, 0.02842423, 0.03065221, 0.03602583, 0.04133441, 0.05194744, 0.0660563, 0.08024571, 0.1086238, 0.1843972, 0.2601689", \
                        "0.01165829, 0.01368939, 0.0154705, 0.01945021, 0.02272613, 0.0264673, 0.02970973, 0.03262159, 0.03528627, 0.04155703, 0.04700641, 0.05759969, 0.07175198, 0.08581663, 0.1141882, 0.1899534, 0.265722", \
                        "0.01180621, 0.01450595, 0.01687815, 0.02218383, 0.0265542, 0.03150936, 0.03580807, 0.03968541, 0.0431969, 0.05142679, 0.05852371, 0.07063673, 0.08482231, 0.09894742, 0.1270517, 0.2027818, 0.2785378", \
                        "0.01095107, 0.01422078, 0.01708956, 0.02350832, 0.02879506, 0.03479349, 0.03999322, 0.04463189, 0.04886196, 0.05878272, 0.06728137, 0.08163713, 0.09784363, 0.1120569, 0.1402847, 0.2156445, 0.2913692", \
                        "0.006950028, 0.01133585, 0.01517406, 0.02375445, 0.03081142, 0.03881398, 0.0457401, 0.05191309, 0.05752911, 0.07061597, 0.08181723, 0.1008636, 0.1219046, 0.1399354, 0.1705658, 0.2458806, 0.3210491", \
                        "0.001300117, 0.006640902, 0.01131295, 0.02173601, 0.03029945, 0.03999321, 0.04837657, 0.05584663, 0.06263961, 0.07844312, 0.09195145, 0.1147291, 0.1400123, 0.1615471, 0.1980237, 0.2761031, 0.3514823", \
                        "-0.01501961, -0.007827939, -0.001534903, 0.01248629, 0.0239836, 0.03697924, 0.04819803, 0.05818085, 0.06724421, 0.08831234, 0.1062485, 0.1364482, 0.1696423, 0.1979158, 0.2457757, 0.3435659, 0.421226", \
                        "-0.03392383, -0.02519201, -0.01754001, -0.0004775191, 0.01351861, 0.02931705, 0.04295335, 0.05507291, 0.06606387, 0.09158239, 0.1132911, 0.1497777, 0.1897857, 0.2237644, 0.2808788, 0.3978448, 0.4887728", \
                        "-0.05753838, -0.04727855, -0.03827737, -0.01815768, -0.001640414, 0.0170184, 0.03311524, 0.04742201, 0.06039842, 0.09046692, 0.1160218, 0.1588938, 0.2058165, 0.245635, 0.3123826, 0.4485597, 0.5540741", \
                        "-0.08241345, -0.07082869, -0.06064014, -0.03781877, -0.01903821, 0.002213882, 0.02051972, 0.0368203, 0.05156089, 0.08578133, 0.1148038, 0.1634639, 0.2166613, 0.2617143, 0.3371965, 0.4907026, 0.6093621", \
                        "-0.1081773, -0.09540768, -0.08415047, -0.05886937, -0.03803119, -0.01443686, 0.005926051, 0.02401675, 0.0404268, 0.07845334, 0.1107168, 0.1647357, 0.2237333, 0.27364, 0.3571242, 0.5261608, 0.6573255", \
                        "-0.13459, -0.1207492, -0.1085203, -0.08099328, -0.05827035, -0.03249275, -0.0102307, 0.00956182, 0.02750924, 0.06910142, 0.1043753, 0.1633878, 0.2278207, 0.2822975, 0.3732894, 0.557286, 0.6991807" \
                    );
                }
                cell_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.02240368, 0.02600738, 0.02954144, 0.03874323, 0.04770745, 0.05942558, 0.07095095, 0.08234526, 0.0936477, 0.1235483, 0.1532123, 0.2122101, 0.2906795, 0.3690023, 0.5254679, 0.9429194, 1.36023", \
                        "0.02499926, 0.02846358, 0.03188381, 0.04086867, 0.04970298, 0.06135049, 0.07286842, 0.08428463, 0.09562337, 0.1256414, 0.155415, 0.2145806, 0.2931956, 0.3716126, 0.5281912, 0.9457693, 1.363134", \
                        "0.02786385, 0.03124473, 0.03459496, 0.04343673, 0.0521707, 0.06371873, 0.0751801, 0.08657422, 0.09790824, 0.1279535, 0.1577785, 0.2170462, 0.2957664, 0.3742582, 0.5309326, 0.9486281, 1.36604", \
                        "0.0348202, 0.03807077, 0.04131801, 0.04995205, 0.05853494, 0.06993145, 0.08127363, 0.09257479, 0.1038362, 0.1338172, 0.1636496, 0.2230079, 0.3018658, 0.3804738, 0.5373153, 0.9552355, 1.372749", \
                        "0.04145758, 0.04513951, 0.04831052, 0.0567997, 0.06528166, 0.07657472, 0.08783666, 0.099073, 0.1102838, 0.1401367, 0.1699038, 0.2292511, 0.3081545, 0.3868244, 0.5437761, 0.9618713, 1.379473", \
                        "0.05370746, 0.05863796, 0.06302145, 0.07302312, 0.08135517, 0.09248235, 0.1036159, 0.1147476, 0.1258727, 0.1555429, 0.1851662, 0.2442805, 0.3231459, 0.4018408, 0.5589047, 0.9772627, 1.395025", \
                        "0.06418702, 0.07011133, 0.07536276, 0.08728208, 0.09729186, 0.1087346, 0.1197721, 0.1308242, 0.1419261, 0.1714271, 0.2009479, 0.2599361, 0.3385571, 0.4172231, 0.5742874, 0.9927714, 1.410642", \
                        "0.08469126, 0.09254114, 0.09949264, 0.1152176, 0.1283294, 0.1433707, 0.1565526, 0.1684481, 0.1794103, 0.2087067, 0.2380519, 0.2967955, 0.3752221, 0.4536168, 0.6103593, 1.028859, 1.446847", \
                        "0.1024256, 0.1118299, 0.1201794, 0.1390997, 0.1548679, 0.1729093, 0.1886662, 0.2028221, 0.2157903, 0.2464168, 0.2756249, 0.3341643, 0.412403, 0.490659, 0.647177, 1.06528, 1.483285", \
                        "0.1385741, 0.1506187, 0.1614257, 0.1861705, 0.2069365, 0.230744, 0.2515114, 0.2701303, 0.2871205, 0.3269656, 0.3613033, 0.4210715, 0.4989412, 0.5769379, 0.7331194, 1.150396, 1.567865", \
                        "0.1715818, 0.1855213, 0.1981248, 0.2272681, 0.2519702, 0.2804539, 0.3053753, 0.3277291, 0.3481426, 0.3958989, 0.4369344, 0.5066954, 0.5860722, 0.6638392, 0.8196726, 1.23646, 1.653497", \
                        "0.2076907, 0.2233227, 0.2375287, 0.2706747, 0.2990448, 0.3319917, 0.3609543, 0.3870102, 0.4108337, 0.4666091, 0.5144828, 0.5956057, 0.6856417, 0.764418, 0.9198791, 1.336042, 1.752821", \
                        "0.2425477, 0.2595654, 0.2750877, 0.3115002, 0.3428981, 0.3796015, 0.4120135, 0.4412755, 0.4680859, 0.530973, 0.5849888, 0.6764457, 0.7776271, 0.86434, 1.020375, 1.436009, 1.852457", \
                        "0.2765712, 0.2947727, 0.311414, 0.3506046, 0.3845839, 0.4245054, 0.4599581, 0.4920381, 0.5215004, 0.5907994, 0.6503888, 0.7513044, 0.8628608, 0.9581929, 1.121111, 1.536172, 1.952263", \
                        "0.3099916, 0.3292418, 0.3468647, 0.3884988, 0.4247316, 0.4674851, 0.5055841, 0.5401982, 0.5720546, 0.6471475, 0.7118883, 0.8216163, 0.942806, 1.046276, 1.221429, 1.636532, 2.052356" \
                    );
                }
                fall_transition ("del_15x17_inv_1") {
                    values ( \
                        "0.003290738, 0.003823745, 0.00441205, 0.006125238, 0.007970931, 0.01056509, 0.01316007, 0.0157659, 0.01835615, 0.02527418, 0.03219048, 0.04603064, 0.06450789, 0.08298431, 0.1199388, 0.2186194, 0.3173001", \
                        "0.004482659, 0.005181358, 0.005814152, 0.007174112, 0.008731223, 0.01098177, 0.01335208, 0.01581128, 0.01834514, 0.02527403, 0.03220495, 0.0460432, 0.06452136, 0.0829937, 0.1199495, 0.2186297, 0.3173102", \
                        "0.005451133, 0.006247781, 0.006974328, 0.008671314, 0.01003044, 0.01201235, 0.01416447, 0.01642483, 0.01877459, 0.02532812, 0.03219776, 0.04606431, 0.06453265, 0.08301132, 0.1199624, 0.2186388, 0.3173208", \
                        "0.007518621, 0.008512421, 0.009415521, 0.01149843, 0.01329654, 0.01540784, 0.01722483, 0.01909426, 0.0210823, 0.02683865, 0.03301308, 0.04613977, 0.06456809, 0.08304899, 0.119994, 0.2186637, 0.3173464", \
                        "0.009410923, 0.01058392, 0.01163267, 0.01405151, 0.01612542, 0.01854079, 0.02070199, 0.02268387, 0.02445909, 0.02950939, 0.03509062, 0.04725029, 0.06470575, 0.08308315, 0.1200342, 0.2187006, 0.3173752", \
                        "0.01332008, 0.01485012, 0.0161919, 0.01926224, 0.02186279, 0.02489378, 0.02759282, 0.03002961, 0.0322942, 0.03770876, 0.0424596, 0.05267323, 0.06807389, 0.08467534, 0.1202537, 0.2187556, 0.3174502", \
                        "0.01685387, 0.01868268, 0.02028901, 0.0239134, 0.02697586, 0.03051383, 0.03363355, 0.03649035, 0.03912669, 0.04536216, 0.05087011, 0.0605338, 0.07407197, 0.08918777, 0.1221557, 0.2188123, 0.3175369", \
                        "0.02421187, 0.02662133, 0.0287295, 0.03344267, 0.03738419, 0.04190658, 0.04587411, 0.04949306, 0.0528057, 0.06069104, 0.06762222, 0.07949479, 0.09303413, 0.1054789, 0.1335785, 0.2211653, 0.3178009", \
                        "0.03093379, 0.03383499, 0.03636276, 0.04200286, 0.04667927, 0.05203139, 0.05671992, 0.06095471, 0.06485237, 0.07409277, 0.08216148, 0.0960672, 0.1117443, 0.1254882, 0.1505294, 0.2299042, 0.3202311", \
                        "0.04508135, 0.04892821, 0.05227804, 0.05969761, 0.06579598, 0.0727427, 0.07881453, 0.08428016, 0.08928973, 0.101077, 0.1113512, 0.1290054, 0.1488883, 0.1662287, 0.1959194, 0.2641968, 0.34256", \
                        "0.05808342, 0.06275304, 0.06680578, 0.07576139, 0.08309752, 0.09140083, 0.09862047, 0.1050817, 0.1110325, 0.1249777, 0.1370729, 0.1578257, 0.181164, 0.2014193, 0.2362481, 0.3096618, 0.3781501", \
                        "0.07216496, 0.07765859, 0.08242792, 0.09299031, 0.1015846, 0.1112997, 0.1197054, 0.1272216, 0.1340904, 0.1501898, 0.1641122, 0.1879728, 0.2147941, 0.2379159, 0.2777778, 0.3613466, 0.4289154", \
                        "0.08557482, 0.09180084, 0.09722852, 0.1092331, 0.1190171, 0.1300136, 0.1394995, 0.1479407, 0.1556952, 0.1737606, 0.1893377, 0.2159522, 0.2458356, 0.2716814, 0.3159003, 0.4085282, 0.4828122", \
                        "0.0984919, 0.105379, 0.1114, 0.1247752, 0.1356464, 0.1478533, 0.1583516, 0.1677192, 0.1762336, 0.1960934, 0.2132382, 0.242432, 0.2750798, 0.3032578, 0.3515597, 0.4528747, 0.5332503", \
                        "0.1110846, 0.1185279, 0.1250948, 0.13973, 0.1516003, 0.164987, 0.1764491, 0.1866592, 0.1959491, 0.2175275, 0.2360823, 0.2676454, 0.3028207, 0.3332449, 0.3853463, 0.4941526, 0.5810852" \
                    );
                }
                receiver_capacitance1_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.002648033, 0.002654876, 0.002660739, 0.002676227, 0.002690523, 0.002706011, 0.002718315, 0.002728218, 0.002736303, 0.0027519, 0.002762153, 0.002774686, 0.00278383, 0.002789186, 0.002795174, 0.002801489, 0.002803939", \
                        "0.002710475, 0.002714583, 0.002718003, 0.002724845, 0.002729619, 0.00273776, 0.002744959, 0.002751071, 0.002756311, 0.002767133, 0.002774807, 0.002784841, 0.002792633, 0.002797386, 0.002802871, 0.002817325, 0.002811221", \
                        "0.00274126, 0.002744163, 0.002746603, 0.002751409, 0.002754628, 0.002757246, 0.002760914, 0.002765068, 0.002768709, 0.002776551, 0.002782424, 0.002790537, 0.002797195, 0.002801412, 0.002806427, 0.002812069, 0.002814361", \
                        "0.002775548, 0.002777165, 0.002778567, 0.002781374, 0.002783316, 0.002784865, 0.002785697, 0.002786177, 0.002786186, 0.002789704, 0.002793183, 0.002798411, 0.002803145, 0.002806377, 0.002810468, 0.002815408, 0.002817519", \
                        "0.002792412, 0.002793431, 0.002794339, 0.002796162, 0.002797487, 0.002798492, 0.002799055, 0.002799301, 0.002799289, 0.002798504, 0.002799695, 0.002803304, 0.002806785, 0.002809302, 0.002812666, 0.002817001, 0.002818944", \
                        "0.002811386, 0.002811704, 0.002811999, 0.002812682, 0.002813211, 0.002813641, 0.002813897, 0.002814018, 0.002814031, 0.002813485, 0.002812571, 0.00281023, 0.002811963, 0.002816155, 0.002815686, 0.002818929, 0.002820538", \
                        "0.002820616, 0.002820653, 0.002821832, 0.002820894, 0.002821065, 0.00282121, 0.002821295, 0.002821323, 0.002822761, 0.002820771, 0.002820047, 0.002818229, 0.00281526, 0.002816075, 0.002817595, 0.002820058, 0.002821395", \
                        "0.002830925, 0.002830737, 0.002830571, 0.002830273, 0.002830032, 0.002829814, 0.002829623, 0.002829448, 0.002829279, 0.002828756, 0.002828215, 0.002827053, 0.002825078, 0.002822944, 0.002820332, 0.002821697, 0.002822577", \
                        "0.002835833, 0.002835583, 0.00283627, 0.002834895, 0.002834509, 0.002834155, 0.002833856, 0.002833593, 0.002833356, 0.002832812, 0.002834797, 0.00283141, 0.002829857, 0.002828299, 0.002825097, 0.002822766, 0.002823346", \
                        "0.002841223, 0.002840968, 0.002840723, 0.002840188, 0.002839726, 0.002839265, 0.002838864, 0.002838508, 0.002838186, 0.002837543, 0.002837011, 0.002836123, 0.002834979, 0.002833931, 0.002831944, 0.002827145, 0.002824517", \
                        "0.002844176, 0.002843916, 0.002843666, 0.002843109, 0.00284261, 0.002842084, 0.002841621, 0.002841208, 0.002840823, 0.002840067, 0.002839481, 0.002838591, 0.002837601, 0.002836752, 0.002835246, 0.002831178, 0.002828007", \
                        "0.002846255, 0.002846019, 0.002845794, 0.002845274, 0.002844801, 0.002844292, 0.002843834, 0.002843416, 0.002843031, 0.002842256, 0.002841607, 0.002842466, 0.002839482, 0.002838643, 0.002837298, 0.002833871, 0.002831348", \
                        "0.002847557, 0.002847344, 0.00284714, 0.002846664, 0.002846226, 0.002845744, 0.002845305, 0.002844901, 0.002844526, 0.00284375, 0.002843093, 0.002842016, 0.002843015, 0.002840152, 0.002838783, 0.00283578, 0.002838208", \
                        "0.002848448, 0.002848255, 0.002848068, 0.002847631, 0.002847224, 0.002846771, 0.002846354, 0.002845967, 0.002845605, 0.00284569, 0.002844193, 0.002843108, 0.002842089, 0.002841276, 0.002839978, 0.002837208, 0.002838141", \
                        "0.002849097, 0.00284892, 0.002848747, 0.002848343, 0.002847964, 0.002847537, 0.002847142, 0.002846773, 0.002846425, 0.002845685, 0.002845044, 0.002843967, 0.002842971, 0.002842167, 0.002840909, 0.002838351, 0.002838984" \
                    );
                }
                receiver_capacitance1_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.002253501, 0.002317296, 0.00236784, 0.002459175, 0.002513607, 0.002557689, 0.002584819, 0.002598621, 0.002612293, 0.0026349, 0.002647595, 0.002661275, 0.002670193, 0.00267506, 0.002680223, 0.002685374, 0.002687297", \
                        "0.002365756, 0.002403646, 0.002436694, 0.002502723, 0.002545721, 0.002582601, 0.002606287, 0.002622446, 0.002633998, 0.002652548, 0.002659529, 0.00267216, 0.002680459, 0.002685007, 0.002689847, 0.002701857, 0.002696501", \
                        "0.002451752, 0.002472536, 0.00249301, 0.002538824, 0.002571666, 0.002601505, 0.002621468, 0.002635471, 0.002645694, 0.002662602, 0.002675127, 0.002677766, 0.002685411, 0.002689629, 0.002694138, 0.002698671, 0.002700373", \
                        "0.002593616, 0.002591071, 0.002592439, 0.00260639, 0.002620854, 0.002636848, 0.00264898, 0.002658166, 0.002665231, 0.002677668, 0.002684882, 0.00269228, 0.002691761, 0.002695222, 0.002698977, 0.00270281, 0.002704264", \
                        "0.00268997, 0.002674451, 0.002665779, 0.002658403, 0.002659841, 0.002666028, 0.002671677, 0.002676651, 0.002680852, 0.002688958, 0.002694068, 0.002699695, 0.002702827, 0.002698735, 0.002701755, 0.002704902, 0.002706112", \
                        "0.002816846, 0.002791962, 0.002773594, 0.00274256, 0.002727266, 0.002717305, 0.002712575, 0.002711275, 0.002710285, 0.002709944, 0.002711652, 0.002711941, 0.002712896, 0.002713137, 0.002706232, 0.002707848, 0.00270851", \
                        "0.002897419, 0.002862139, 0.00283901, 0.002801786, 0.002779286, 0.002759804, 0.002748169, 0.00273998, 0.00273452, 0.002727659, 0.00272441, 0.002719297, 0.002720354, 0.002719528, 0.002718137, 0.002710184, 0.002710259", \
                        "0.003047829, 0.002987084, 0.002946828, 0.002885469, 0.00285208, 0.002825485, 0.002807999, 0.002795102, 0.00278512, 0.002767035, 0.00275595, 0.00274662, 0.002737445, 0.002733349, 0.002728754, 0.002722824, 0.002713644", \
                        "0.003171157, 0.003091812, 0.003037725, 0.002952748, 0.002907612, 0.002870448, 0.00284754, 0.002831412, 0.002819206, 0.002796897, 0.002782328, 0.002764431, 0.002752897, 0.002745767, 0.002738326, 0.002729214, 0.002724784", \
                        "0.003386866, 0.003285084, 0.003210637, 0.00308609, 0.00301533, 0.002957927, 0.002921466, 0.002896165, 0.002877514, 0.002845194, 0.002825414, 0.002802753, 0.002781609, 0.002769442, 0.00275652, 0.002740994, 0.002734364", \
                        "0.003536495, 0.003429904, 0.003346663, 0.003198089, 0.003109037, 0.003034638, 0.002986529, 0.002952739, 0.002927731, 0.002884435, 0.002858474, 0.002827922, 0.002804865, 0.002790013, 0.002771503, 0.002751217, 0.002742176", \
                        "0.003650242, 0.0035564, 0.003469915, 0.003307265, 0.003203675, 0.003114008, 0.003054634, 0.003012451, 0.00298092, 0.002925855, 0.002892746, 0.002854348, 0.002826599, 0.002809392, 0.002787772, 0.00276196, 0.002750279", \
                        "0.0036808, 0.003648572, 0.003569523, 0.003399236, 0.003286516, 0.003185483, 0.003116976, 0.003067609, 0.003030361, 0.002964652, 0.002925318, 0.002878583, 0.002845671, 0.002825886, 0.002801695, 0.002771816, 0.002757799", \
                        "0.003686161, 0.003679242, 0.003647165, 0.003477248, 0.003359405, 0.003250192, 0.003174378, 0.003118939, 0.003076702, 0.003001409, 0.002955338, 0.00290158, 0.002863394, 0.002840806, 0.002813958, 0.002779792, 0.002764879", \
                        "0.00368755, 0.003686037, 0.00367739, 0.003545455, 0.003423782, 0.003308954, 0.003227406, 0.003166893, 0.003120328, 0.003036423, 0.002984577, 0.002923685, 0.002880315, 0.002854811, 0.002825089, 0.002788275, 0.002770774" \
                    );
                }
                receiver_capacitance2_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.002612481, 0.002619259, 0.002623987, 0.002629717, 0.00263077, 0.002629744, 0.002627889, 0.002625937, 0.002624116, 0.002620186, 0.002617386, 0.002613818, 0.002611148, 0.002609567, 0.002607788, 0.002605893, 0.00260515", \
                        "0.002686468, 0.002674395, 0.002666731, 0.002655303, 0.002649146, 0.002642971, 0.002638451, 0.002634881, 0.002631955, 0.002626182, 0.002622252, 0.00261727, 0.002613504, 0.002611246, 0.002608674, 0.002606116, 0.00260481", \
                        "0.002768323, 0.002737224, 0.002717282, 0.002687576, 0.002672092, 0.002660304, 0.002652084, 0.002646184, 0.002641662, 0.002633351, 0.002627996, 0.002621396, 0.002616473, 0.002613524, 0.002610156, 0.002606519, 0.00260508", \
                        "0.002969265, 0.002893816, 0.002845067, 0.00277217, 0.002734486, 0.00270559, 0.002688048, 0.002676126, 0.002667709, 0.002652179, 0.002642868, 0.002631965, 0.002624109, 0.002619473, 0.002614227, 0.002608588, 0.002606364", \
                        "0.003160279, 0.003048521, 0.002974074, 0.002860633, 0.002801302, 0.002755566, 0.002727593, 0.002708752, 0.002695237, 0.002672672, 0.002658931, 0.002643287, 0.002632328, 0.00262596, 0.002618797, 0.002611104, 0.002608058", \
                        "0.003502508, 0.003365307, 0.003246521, 0.00305816, 0.002954788, 0.002873081, 0.002822421, 0.002787955, 0.002763008, 0.002721101, 0.00269704, 0.002670537, 0.002651894, 0.002641305, 0.002629524, 0.002617099, 0.002612204", \
                        "0.00363803, 0.003573533, 0.003481559, 0.00323889, 0.003099491, 0.002987188, 0.002916114, 0.002867233, 0.002831289, 0.002771287, 0.002736383, 0.002697717, 0.002671988, 0.002656934, 0.002640439, 0.002623186, 0.00261644", \
                        "0.003685145, 0.003680679, 0.003668514, 0.003575015, 0.003414753, 0.003229454, 0.003118487, 0.003041656, 0.002984525, 0.002885722, 0.002827444, 0.002761927, 0.002717562, 0.002692871, 0.002665918, 0.002637321, 0.002626255", \
                        "0.003689634, 0.003689452, 0.003688466, 0.003671237, 0.003611066, 0.003466297, 0.003312467, 0.003202491, 0.003126728, 0.002995322, 0.002916139, 0.002825725, 0.002763671, 0.0027287, 0.002690858, 0.002651537, 0.002636121", \
                        "0.003692519, 0.003692651, 0.003692773, 0.003692826, 0.003690513, 0.003673227, 0.003625905, 0.003547028, 0.003450175, 0.00322895, 0.003107141, 0.002967285, 0.002868105, 0.002811114, 0.002748373, 0.002683655, 0.002658853", \
                        "0.003693081, 0.003693248, 0.003693404, 0.003693761, 0.003693985, 0.003693002, 0.003686421, 0.003667679, 0.003632029, 0.003466776, 0.003291149, 0.003099306, 0.00296819, 0.002891304, 0.002805417, 0.002715466, 0.002680898", \
                        "0.003693177, 0.003693338, 0.00369349, 0.003693857, 0.003694177, 0.003694481, 0.003694204, 0.003691809, 0.003684621, 0.003622962, 0.00349881, 0.003245356, 0.003077273, 0.002980192, 0.002869786, 0.00275205, 0.002706195", \
                        "0.003693188, 0.003693334, 0.003693475, 0.003693819, 0.003694129, 0.003694486, 0.003694757, 0.003694708, 0.00369365, 0.003675657, 0.003617061, 0.003402904, 0.00318078, 0.003064818, 0.002932271, 0.00278826, 0.002731512", \
                        "0.003693199, 0.003693333, 0.003693464, 0.003693782, 0.003694074, 0.003694419, 0.003694725, 0.003694966, 0.003695005, 0.003690532, 0.003667193, 0.003530527, 0.003289046, 0.003145877, 0.002992807, 0.002823999, 0.002756736", \
                        "0.00369317, 0.003693293, 0.003693414, 0.003693709, 0.003693983, 0.00369431, 0.003694607, 0.003694874, 0.00369509, 0.003694346, 0.003685946, 0.003609908, 0.003402387, 0.003226763, 0.003051381, 0.002859162, 0.002781644" \
                    );
                }
                receiver_capacitance2_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.003626969, 0.003426391, 0.003290666, 0.003078492, 0.002965581, 0.002878515, 0.00282585, 0.002791254, 0.00276625, 0.002725134, 0.002702088, 0.002677205, 0.002660913, 0.002651987, 0.002642478, 0.00263294, 0.00262936", \
                        "0.004036314, 0.003872698, 0.003676243, 0.003327293, 0.00315865, 0.003026609, 0.002945361, 0.002890573, 0.002851237, 0.002785943, 0.002749348, 0.002708767, 0.002681907, 0.00266709, 0.002651213, 0.002635364, 0.002629154", \
                        "0.004041177, 0.003999759, 0.003931268, 0.003620137, 0.00334784, 0.003169901, 0.003062798, 0.00298994, 0.002937221, 0.002848836, 0.002798328, 0.002743211, 0.002706025, 0.002685398, 0.002663219, 0.002640755, 0.002632265", \
                        "0.003924439, 0.003926619, 0.003923508, 0.003892135, 0.00379907, 0.003568627, 0.003343078, 0.003213043, 0.003130121, 0.002992418, 0.002912457, 0.002823386, 0.00276399, 0.002730304, 0.002693853, 0.002656686, 0.002642575", \
                        "0.003835595, 0.00385092, 0.003859392, 0.003865646, 0.003856336, 0.003802737, 0.003678701, 0.003507431, 0.003348298, 0.003132154, 0.003024221, 0.002903505, 0.002821343, 0.002775872, 0.002725489, 0.00267383, 0.002654145", \
                        "0.00371675, 0.003741512, 0.003759754, 0.003790522, 0.003805523, 0.003814599, 0.003814819, 0.00380161, 0.003766355, 0.003551145, 0.003301367, 0.003083211, 0.002952774, 0.002878791, 0.002798497, 0.002714261, 0.002681918", \
                        "0.003639623, 0.003674801, 0.003697828, 0.003734839, 0.003757114, 0.003776376, 0.003787695, 0.003794971, 0.003797376, 0.0037633, 0.00363755, 0.003283315, 0.003080626, 0.002980094, 0.002869468, 0.002754584, 0.002709894", \
                        "0.003492686, 0.003553353, 0.003593533, 0.003655138, 0.003687955, 0.00371439, 0.003731719, 0.003744445, 0.003754261, 0.003771578, 0.003777773, 0.003721004, 0.003457077, 0.003215772, 0.003028925, 0.002845062, 0.002773916", \
                        "0.003370868, 0.003450145, 0.003504163, 0.003589003, 0.003634793, 0.00367102, 0.003693792, 0.003709779, 0.003721843, 0.003743891, 0.003758106, 0.00377008, 0.003716406, 0.003542576, 0.003191433, 0.002933674, 0.002835602", \
                        "0.003156708, 0.003258439, 0.00333283, 0.003457264, 0.003527913, 0.003585207, 0.003621563, 0.003646756, 0.0036653, 0.003697435, 0.003717025, 0.003741075, 0.003759091, 0.003760863, 0.003652989, 0.003133602, 0.002975786", \
                        "0.00300776, 0.0031143, 0.003197495, 0.003345971, 0.003434921, 0.003509228, 0.003557286, 0.003590941, 0.00361585, 0.003658989, 0.003684786, 0.003715017, 0.003737763, 0.003752007, 0.003756194, 0.003406546, 0.003112945", \
                        "0.002894436, 0.002988233, 0.003074676, 0.003237238, 0.003340744, 0.00343033, 0.003489624, 0.003531728, 0.003563176, 0.003618106, 0.003651074, 0.003689203, 0.003716697, 0.003733654, 0.003753929, 0.00366205, 0.003311959", \
                        "0.002864134, 0.002896323, 0.002975332, 0.003145538, 0.00325818, 0.003359136, 0.003427572, 0.003476867, 0.003514048, 0.003579632, 0.00361934, 0.003665329, 0.003698028, 0.003717592, 0.003741305, 0.00374258, 0.003542642", \
                        "0.002858974, 0.002865854, 0.002897897, 0.003067736, 0.003185505, 0.003294653, 0.003370396, 0.00342577, 0.00346794, 0.003543122, 0.00358908, 0.003642607, 0.0036806, 0.003702994, 0.00372945, 0.003756263, 0.00367758", \
                        "0.002857705, 0.002859182, 0.002867793, 0.002999654, 0.003121256, 0.003236023, 0.003317509, 0.003377956, 0.003424461, 0.003508257, 0.003559998, 0.003620677, 0.003663864, 0.003689188, 0.00371855, 0.0037533, 0.00373348" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_15x17_inv_1") {
                    values ( \
                        "0.01533906, 0.01972613, 0.02411423, 0.03582063, 0.0475174, 0.06313561, 0.07875197, 0.09436898, 0.1099849, 0.1516842, 0.1933821, 0.2767784, 0.3881254, 0.4994722, 0.7221647, 1.316825, 1.911489", \
                        "0.01533953, 0.01972531, 0.02411581, 0.03582858, 0.04753786, 0.06315255, 0.07877094, 0.0943888, 0.110002, 0.1517008, 0.1934002, 0.2767959, 0.3881427, 0.4994895, 0.7221818, 1.316842, 1.911505", \
                        "0.0153407, 0.01972872, 0.02411556, 0.03582767, 0.04753656, 0.06316948, 0.07878998, 0.09440895, 0.1100208, 0.151721, 0.193419, 0.2768134, 0.3881605, 0.4995064, 0.7221989, 1.316859, 1.911522", \
                        "0.01661339, 0.02035724, 0.02431266, 0.03582617, 0.04753282, 0.06317033, 0.07880039, 0.09443181, 0.1100644, 0.1517688, 0.1934641, 0.2768523, 0.3882027, 0.4995454, 0.7222372, 1.316898, 1.911561", \
                        "0.01936916, 0.02262857, 0.02616701, 0.03645734, 0.04753809, 0.06317147, 0.07880152, 0.0944318, 0.1100624, 0.1517919, 0.1935143, 0.276905, 0.3882468, 0.4995907, 0.7222797, 1.316938, 1.911601", \
                        "0.02627862, 0.03002488, 0.03271748, 0.04121538, 0.0508238, 0.06467032, 0.0792875, 0.09444126, 0.1100576, 0.1517885, 0.1935291, 0.2769886, 0.3883521, 0.4996805, 0.7223799, 1.317033, 1.911694", \
                        "0.03159437, 0.03587315, 0.03970739, 0.04800157, 0.05638364, 0.06888358, 0.08232344, 0.09644487, 0.1109945, 0.151808, 0.1935232, 0.2769911, 0.3884601, 0.4997742, 0.7224823, 1.31713, 1.911786", \
                        "0.04230774, 0.04780478, 0.05261216, 0.06356741, 0.07287371, 0.08346042, 0.09469403, 0.1068023, 0.1196282, 0.1561714, 0.1950466, 0.2769992, 0.3884616, 0.4998699, 0.7227177, 1.317363, 1.911999", \
                        "0.05128115, 0.05796349, 0.06377486, 0.07673678, 0.08752852, 0.1000719, 0.1110929, 0.1216553, 0.1329467, 0.1660303, 0.2019512, 0.2790583, 0.3884367, 0.4999168, 0.7228115, 1.317602, 1.912247", \
                        "0.06802238, 0.07698046, 0.08483023, 0.1022079, 0.1163948, 0.1324593, 0.1464875, 0.1591766, 0.1709539, 0.199468, 0.2298039, 0.2973332, 0.396609, 0.5020345, 0.7228225, 1.317865, 1.912822", \
                        "0.08180638, 0.09248579, 0.1019536, 0.1231409, 0.1404731, 0.159934, 0.1767293, 0.1917358, 0.2054826, 0.2380302, 0.2667226, 0.3266588, 0.417115, 0.5152462, 0.7250071, 1.317901, 1.912994", \
                        "0.09594471, 0.1080836, 0.1189774, 0.1438084, 0.1643129, 0.1874235, 0.2072291, 0.2248028, 0.2407769, 0.2782023, 0.3106836, 0.3681812, 0.4501512, 0.5406662, 0.7382315, 1.318071, 1.913053", \
                        "0.1090707, 0.1222997, 0.1343465, 0.1620851, 0.1853526, 0.2116828, 0.2343615, 0.2544176, 0.2725824, 0.3146357, 0.3508126, 0.413304, 0.4896725, 0.5737628, 0.7599903, 1.319366, 1.913078", \
                        "0.1215872, 0.1357005, 0.148613, 0.1788129, 0.2044079, 0.2336373, 0.2588833, 0.281262, 0.3015093, 0.3482015, 0.3880429, 0.4559702, 0.5334607, 0.6120624, 0.7881846, 1.326943, 1.913166", \
                        "0.1337374, 0.1485468, 0.1621998, 0.1944192, 0.2220214, 0.2538594, 0.2814497, 0.3060406, 0.3282418, 0.379385, 0.4227276, 0.4960802, 0.5786261, 0.6541496, 0.8211098, 1.340803, 1.914039" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
