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
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (11 and 53 of 288), 13 x 13 (2 and 7 of 1152), 15 x 17 (0 and 0 of 1792) */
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
                        "0.007622106, 0.008397186, 0.009018073, 0.01061087, 0.01215681, 0.01418815, 0.01620185, 0.01819039, 0.02019299, 0.02552751, 0.03085305, 0.04149236, 0.05568872, 0.0698811, 0.09826119, 0.1740366, 0.2498091", \
                        "0.008925929, 0.009968295, 0.01087873, 0.01291547, 0.0145656, 0.01659897, 0.01861546, 0.0206224, 0.02262294, 0.02795053, 0.03325071, 0.04389242, 0.05809032, 0.0722832, 0.1006648, 0.1764398, 0.2522141", \
                        "0.00981737, 0.01107954, 0.01218257, 0.01464534, 0.01668338, 0.01902143, 0.02105037, 0.02305558, 0.02505568, 0.03038315, 0.03569959, 0.04629828, 0.06049487, 0.07468943, 0.1030703, 0.1788471, 0.2546198", \
                        "0.01105808, 0.01274119, 0.01421448, 0.01750233, 0.02021201, 0.02329954, 0.02599661, 0.02842427, 0.03065081, 0.03602562, 0.04133437, 0.05194744, 0.0660563, 0.08024571, 0.1086238, 0.1843972, 0.2601689", \
                        "0.01166574, 0.01369836, 0.01548037, 0.01946171, 0.02274088, 0.02646607, 0.02970907, 0.03262029, 0.03528516, 0.04155773, 0.04700643, 0.05759968, 0.07175198, 0.08581663, 0.1141882, 0.1899534, 0.265722", \
                        "0.01181439, 0.01451643, 0.01688849, 0.02219761, 0.02656967, 0.03153229, 0.03583559, 0.03968415, 0.04319648, 0.05142735, 0.05852502, 0.07063521, 0.08482228, 0.09894742, 0.1270517, 0.2027818, 0.2785378", \
                        "0.01096261, 0.01423343, 0.01710325, 0.02352468, 0.02881631, 0.03481857, 0.04001869, 0.04466239, 0.04885649, 0.05878279, 0.06728009, 0.08173873, 0.09784323, 0.1120571, 0.1402847, 0.2156445, 0.2913692", \
                        "0.006959992, 0.01134811, 0.01519115, 0.02377494, 0.03083702, 0.03883985, 0.0457717, 0.05194832, 0.05757001, 0.07066927, 0.08188212, 0.1008633, 0.1218995, 0.1399329, 0.1705652, 0.2458806, 0.3210491", \
                        "0.001313433, 0.006656989, 0.01133277, 0.02176033, 0.0303285, 0.04002736, 0.04841897, 0.0558917, 0.06269189, 0.07850249, 0.09200918, 0.1148176, 0.1400096, 0.1615499, 0.1980167, 0.2761029, 0.3514823", \
                        "-0.0150068, -0.007808579, -0.001514074, 0.01251176, 0.02401878, 0.03701782, 0.04824215, 0.05823281, 0.06730208, 0.08837117, 0.1063239, 0.1365395, 0.1697681, 0.1980677, 0.2457751, 0.3435691, 0.4212222", \
                        "-0.03390792, -0.02516907, -0.0175179, -0.0004478252, 0.01354993, 0.02936591, 0.04300383, 0.0551305, 0.06613415, 0.09166183, 0.1133892, 0.1498841, 0.1899043, 0.2239122, 0.2811202, 0.3978538, 0.4887785", \
                        "-0.05751764, -0.04726074, -0.03825604, -0.01813147, -0.00160321, 0.01706527, 0.03317133, 0.04749143, 0.06046569, 0.09056023, 0.1161268, 0.1590054, 0.205964, 0.2458009, 0.3126248, 0.4485736, 0.5540782", \
                        "-0.08239836, -0.07080947, -0.06061591, -0.03778648, -0.01899142, 0.002250451, 0.0205792, 0.03686893, 0.05164245, 0.08585735, 0.1149068, 0.1635917, 0.2168285, 0.2619062, 0.3374489, 0.4907138, 0.6093364", \
                        "-0.1081584, -0.09538555, -0.08411706, -0.05883459, -0.03798647, -0.01439224, 0.005977544, 0.02408806, 0.04051201, 0.07853934, 0.1108302, 0.1648639, 0.2238896, 0.2738197, 0.3574031, 0.5265996, 0.6573188", \
                        "-0.134571, -0.1207205, -0.1084923, -0.08096662, -0.05822118, -0.03244104, -0.01015776, 0.009638315, 0.02760202, 0.06919829, 0.1044918, 0.1635585, 0.2280088, 0.2824916, 0.3735987, 0.5577233, 0.6997162" \
                    );
                }
                cell_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.02239777, 0.02600298, 0.02953828, 0.03874323, 0.04770745, 0.05942558, 0.07095095, 0.08234526, 0.0936477, 0.1235483, 0.1532123, 0.2122101, 0.2906795, 0.3690023, 0.5254679, 0.9429194, 1.36023", \
                        "0.02499884, 0.02846255, 0.03188114, 0.04085673, 0.04970161, 0.06135049, 0.07286842, 0.08428463, 0.09562337, 0.1256414, 0.155415, 0.2145806, 0.2931956, 0.3716126, 0.5281912, 0.9457693, 1.363134", \
                        "0.02786351, 0.03124301, 0.03459285, 0.04343058, 0.05214952, 0.06371188, 0.0751801, 0.08657422, 0.09790824, 0.1279535, 0.1577785, 0.2170462, 0.2957664, 0.3742582, 0.5309326, 0.9486281, 1.36604", \
                        "0.03482029, 0.03807073, 0.04131703, 0.04994781, 0.05852665, 0.06987756, 0.0812288, 0.09254766, 0.1038275, 0.1338172, 0.1636496, 0.2230079, 0.3018658, 0.3804738, 0.5373153, 0.9552355, 1.372749", \
                        "0.04145926, 0.04514072, 0.04830899, 0.05679636, 0.06527444, 0.07656275, 0.08781673, 0.09899281, 0.1102247, 0.1401145, 0.1699038, 0.2292511, 0.3081545, 0.3868244, 0.5437761, 0.9618713, 1.379473", \
                        "0.05370904, 0.05863825, 0.06302182, 0.07302159, 0.08135112, 0.09247435, 0.103517, 0.1146559, 0.1257797, 0.1554497, 0.1850848, 0.2442753, 0.3231459, 0.4018408, 0.5589047, 0.9772627, 1.395025", \
                        "0.06418967, 0.07011246, 0.07536453, 0.08728129, 0.09728952, 0.1087283, 0.1196657, 0.1307266, 0.1419261, 0.1713256, 0.2008532, 0.2598631, 0.3385642, 0.4172231, 0.5742874, 0.9927714, 1.410642", \
                        "0.08469482, 0.09254322, 0.09949395, 0.1152162, 0.1283269, 0.1432508, 0.1564404, 0.1683368, 0.1793054, 0.2086009, 0.2379553, 0.2966961, 0.3751579, 0.4535612, 0.6103593, 1.028859, 1.446847", \
                        "0.102431, 0.1118329, 0.1201826, 0.1390991, 0.1548694, 0.1729052, 0.1885354, 0.2026984, 0.2156731, 0.2463008, 0.2755146, 0.3340559, 0.4123077, 0.4905998, 0.6471787, 1.06528, 1.483285", \
                        "0.138581, 0.1506272, 0.1614297, 0.1861722, 0.2069362, 0.2307369, 0.2513826, 0.2699839, 0.2869846, 0.3268319, 0.361164, 0.4209564, 0.4988442, 0.5768566, 0.733059, 1.150396, 1.567865", \
                        "0.1715928, 0.1855317, 0.1981304, 0.2272702, 0.2519819, 0.2804498, 0.3052231, 0.327567, 0.3479985, 0.3957589, 0.4367869, 0.5065436, 0.5859344, 0.6637393, 0.8195868, 1.23646, 1.653497", \
                        "0.2077017, 0.2233311, 0.2375404, 0.2706777, 0.2990503, 0.3319861, 0.3609454, 0.3868291, 0.4106715, 0.4664388, 0.5143147, 0.5954772, 0.6854913, 0.7642764, 0.9197298, 1.336042, 1.752821", \
                        "0.2425632, 0.2595754, 0.275093, 0.3115002, 0.3428993, 0.3795947, 0.4120122, 0.4410871, 0.4678861, 0.5307745, 0.5848185, 0.6762779, 0.777478, 0.8641926, 1.020255, 1.435962, 1.852457", \
                        "0.2765827, 0.2947854, 0.3114237, 0.3506186, 0.3845949, 0.4245033, 0.4599362, 0.4918024, 0.5212927, 0.5905689, 0.6502182, 0.7511381, 0.8626898, 0.9580042, 1.120953, 1.536116, 1.952263", \
                        "0.3099999, 0.3292491, 0.3468807, 0.3885067, 0.4247351, 0.4674857, 0.505581, 0.5401977, 0.5717979, 0.6469249, 0.7116851, 0.821419, 0.9426436, 1.046099, 1.221238, 1.636408, 2.05222" \
                    );
                }
                fall_transition ("del_15x17_inv_1") {
                    values ( \
                        "0.003291125, 0.003823976, 0.004411801, 0.006125384, 0.007971894, 0.01056509, 0.01316007, 0.0157659, 0.01835615, 0.02527418, 0.03219048, 0.04603064, 0.06450789, 0.08298431, 0.1199388, 0.2186194, 0.3173001", \
                        "0.004484095, 0.005180249, 0.005815087, 0.007173025, 0.008730764, 0.01098262, 0.01335234, 0.01581125, 0.01834514, 0.02527403, 0.03220495, 0.0460432, 0.06452136, 0.0829937, 0.1199495, 0.2186297, 0.3173102", \
                        "0.005450812, 0.00624906, 0.006973765, 0.008669698, 0.010031, 0.01201307, 0.01416379, 0.01642576, 0.01877484, 0.02532812, 0.03219776, 0.04606431, 0.06453265, 0.08301132, 0.1199624, 0.2186388, 0.3173208", \
                        "0.007518312, 0.008515863, 0.009412026, 0.0114973, 0.01329664, 0.01540677, 0.01722272, 0.01908856, 0.02108545, 0.02683643, 0.03301193, 0.04613977, 0.06456809, 0.08304899, 0.119994, 0.2186637, 0.3173464", \
                        "0.009406343, 0.0105793, 0.01162311, 0.01403956, 0.01610892, 0.01854043, 0.02070714, 0.02268099, 0.02445791, 0.02950792, 0.03509013, 0.04725049, 0.06470575, 0.08308315, 0.1200342, 0.2187006, 0.3173752", \
                        "0.01331576, 0.01484044, 0.01618762, 0.01925455, 0.02185098, 0.02488182, 0.02757691, 0.0300262, 0.03229758, 0.03770525, 0.04246068, 0.0526817, 0.06807279, 0.08467534, 0.1202537, 0.2187556, 0.3174502", \
                        "0.01684478, 0.01867183, 0.02027771, 0.02390776, 0.02695486, 0.03049489, 0.03362742, 0.0364741, 0.03912931, 0.04536523, 0.05086149, 0.06046596, 0.07406987, 0.08918491, 0.1221557, 0.2188123, 0.3175369", \
                        "0.02420025, 0.02661256, 0.02871816, 0.03343583, 0.03736076, 0.04188618, 0.04585929, 0.04946656, 0.05278761, 0.06066957, 0.06756125, 0.07948894, 0.09302901, 0.1054729, 0.1335825, 0.2211653, 0.3178009", \
                        "0.03092476, 0.03382049, 0.03634786, 0.04198871, 0.04665728, 0.05200599, 0.05669145, 0.06093551, 0.0648198, 0.074054, 0.08210871, 0.09601507, 0.1117423, 0.1254616, 0.1505262, 0.2299006, 0.3202311", \
                        "0.04507133, 0.04892264, 0.05226627, 0.05969354, 0.06579001, 0.07273903, 0.0788003, 0.08424858, 0.08925188, 0.101045, 0.111299, 0.1289413, 0.1488242, 0.1660848, 0.1959224, 0.2642211, 0.342574", \
                        "0.0580608, 0.06272781, 0.0667892, 0.07573727, 0.08307169, 0.09136577, 0.0985784, 0.1050624, 0.1109869, 0.124927, 0.1370034, 0.1577346, 0.1810785, 0.2013052, 0.2360555, 0.3096268, 0.3781664", \
                        "0.07214665, 0.0776243, 0.08241502, 0.09295389, 0.1015573, 0.111267, 0.1196671, 0.1271733, 0.134045, 0.1501382, 0.164066, 0.1879254, 0.2146948, 0.2378408, 0.2776367, 0.3612771, 0.428819", \
                        "0.08555747, 0.09176818, 0.0972096, 0.1092189, 0.1189711, 0.1299686, 0.1394572, 0.147928, 0.1556485, 0.1737138, 0.1892932, 0.2159237, 0.2457195, 0.2715292, 0.315765, 0.4084718, 0.4829244", \
                        "0.09847665, 0.1053585, 0.1113778, 0.1247227, 0.1355889, 0.1478118, 0.158324, 0.1676732, 0.1761868, 0.1960552, 0.2131562, 0.2423424, 0.2749705, 0.3031657, 0.3514124, 0.4525032, 0.533274", \
                        "0.1110497, 0.1185176, 0.1250903, 0.1396971, 0.1516017, 0.1649439, 0.1764128, 0.1866266, 0.1958871, 0.2174502, 0.2359884, 0.2675524, 0.3027817, 0.3331579, 0.3851754, 0.4938428, 0.5805557" \
                    );
                }
                receiver_capacitance1_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.002642932, 0.002651322, 0.002658882, 0.002676227, 0.002690523, 0.002706011, 0.002718315, 0.002728218, 0.002736303, 0.0027519, 0.002762153, 0.002774686, 0.00278383, 0.002789186, 0.002795174, 0.002801489, 0.002803939", \
                        "0.002710255, 0.002714011, 0.002717071, 0.002721361, 0.00272914, 0.00273776, 0.002744959, 0.002751071, 0.002756311, 0.002767133, 0.002774807, 0.002784841, 0.002792633, 0.002797386, 0.002802871, 0.002817325, 0.002811221", \
                        "0.002741091, 0.002743751, 0.002749082, 0.002750118, 0.002750329, 0.002756097, 0.002760914, 0.002765068, 0.002768709, 0.002776551, 0.002782424, 0.002790537, 0.002797195, 0.002801412, 0.002806427, 0.002812069, 0.002814361", \
                        "0.002775694, 0.002777184, 0.002778427, 0.002780756, 0.002782175, 0.002778452, 0.002781097, 0.002783351, 0.002785329, 0.002789704, 0.002793183, 0.002798411, 0.002803145, 0.002806377, 0.002810468, 0.002815408, 0.002817519", \
                        "0.002792558, 0.002793487, 0.002794258, 0.002795781, 0.002796719, 0.002797294, 0.002797424, 0.002793171, 0.002794488, 0.002797379, 0.002799695, 0.002803304, 0.002806785, 0.002809302, 0.002812666, 0.002817001, 0.002818944", \
                        "0.002811462, 0.00281173, 0.002812029, 0.002812616, 0.002812976, 0.002813191, 0.002808868, 0.00280912, 0.002809216, 0.002809204, 0.002808732, 0.002810035, 0.002811963, 0.002816155, 0.002815686, 0.002818929, 0.002820538", \
                        "0.002820731, 0.002820727, 0.002820748, 0.002820871, 0.002820956, 0.002820953, 0.002817522, 0.002817529, 0.002822761, 0.002817334, 0.002816948, 0.002815755, 0.002815097, 0.002816075, 0.002817595, 0.002820058, 0.002821395", \
                        "0.002831005, 0.002830789, 0.002830608, 0.002830247, 0.002829981, 0.002827442, 0.002827248, 0.002827078, 0.002826915, 0.002826498, 0.002826056, 0.00282515, 0.00282378, 0.002822336, 0.002820332, 0.002821697, 0.002822577", \
                        "0.002835934, 0.00283566, 0.002835424, 0.002834913, 0.002834518, 0.002834104, 0.002832091, 0.002831833, 0.002831604, 0.002831069, 0.002830594, 0.002829711, 0.0028304, 0.002827418, 0.002825055, 0.002822766, 0.002823346", \
                        "0.002841292, 0.002841011, 0.002840762, 0.002840187, 0.002839722, 0.002839211, 0.002837625, 0.002837834, 0.002837021, 0.00283638, 0.00283585, 0.002834972, 0.002833986, 0.002833093, 0.002831411, 0.002827145, 0.002824517", \
                        "0.002844258, 0.002843982, 0.002843727, 0.002843137, 0.002842642, 0.002842077, 0.002840612, 0.002840232, 0.002839908, 0.002839129, 0.002838557, 0.002837678, 0.002836733, 0.002835931, 0.002834519, 0.002831178, 0.002828007", \
                        "0.002846324, 0.002846074, 0.002845841, 0.002845288, 0.002844812, 0.002844261, 0.002843786, 0.002842517, 0.002842192, 0.002841426, 0.002840818, 0.002839832, 0.002838765, 0.002837977, 0.002836667, 0.002833871, 0.002831348", \
                        "0.002847623, 0.002847399, 0.002847189, 0.002846683, 0.002846239, 0.002845718, 0.002845262, 0.002844039, 0.002843722, 0.002842991, 0.00284238, 0.002841375, 0.002840369, 0.002839539, 0.002838215, 0.00283561, 0.002838208", \
                        "0.002848515, 0.002848314, 0.002848123, 0.00284766, 0.002847249, 0.002846761, 0.002846645, 0.002845131, 0.002844828, 0.002844124, 0.002843523, 0.002842544, 0.002841543, 0.002840714, 0.002839437, 0.00283692, 0.002838141", \
                        "0.002849166, 0.002848983, 0.002848809, 0.002848384, 0.002848002, 0.002847545, 0.002847135, 0.002846763, 0.002845669, 0.002844991, 0.002844411, 0.002843458, 0.00284246, 0.002843856, 0.002840389, 0.002838004, 0.002838961" \
                    );
                }
                receiver_capacitance1_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.002253481, 0.002317281, 0.002367828, 0.002459167, 0.002513602, 0.002557689, 0.002584819, 0.002598621, 0.002612293, 0.0026349, 0.002647595, 0.002661275, 0.002670193, 0.00267506, 0.002680223, 0.002685374, 0.002687297", \
                        "0.002365715, 0.002403611, 0.002436681, 0.002502701, 0.002545705, 0.002582589, 0.00260628, 0.002622447, 0.002633998, 0.002652548, 0.002659529, 0.00267216, 0.002680459, 0.002685007, 0.002689847, 0.002701857, 0.002696501", \
                        "0.002451734, 0.002472502, 0.002492971, 0.002538804, 0.002571646, 0.002601487, 0.002623264, 0.002635466, 0.00264569, 0.002662602, 0.002675127, 0.002677766, 0.002685411, 0.002689629, 0.002694138, 0.002698671, 0.002700373", \
                        "0.002593566, 0.002591037, 0.002593071, 0.002606358, 0.00262082, 0.00263683, 0.002648968, 0.002658148, 0.002665211, 0.00267766, 0.002684878, 0.00269228, 0.002691761, 0.002695222, 0.002698977, 0.00270281, 0.002704264", \
                        "0.002690484, 0.002674994, 0.002666352, 0.00265904, 0.002660595, 0.002665994, 0.002671639, 0.002676636, 0.002680838, 0.002688947, 0.002694065, 0.002699692, 0.002702827, 0.002698735, 0.002701755, 0.002704902, 0.002706112", \
                        "0.002817294, 0.002792194, 0.002773949, 0.002743398, 0.002727751, 0.002718028, 0.00271345, 0.002711982, 0.002710264, 0.002710539, 0.00271059, 0.002711914, 0.002712884, 0.002713137, 0.002706232, 0.002707848, 0.00270851", \
                        "0.002897821, 0.002862798, 0.002839394, 0.002802017, 0.002779546, 0.002760403, 0.00274919, 0.002740774, 0.002734447, 0.002727746, 0.002724378, 0.002721723, 0.002720374, 0.00271952, 0.002718137, 0.002710184, 0.002710259", \
                        "0.003048406, 0.002987402, 0.002947159, 0.002885411, 0.002852468, 0.00282597, 0.002808486, 0.002795641, 0.002785681, 0.002767732, 0.002756933, 0.002745066, 0.002737423, 0.002733316, 0.002728739, 0.002722824, 0.002713644", \
                        "0.003171495, 0.003092132, 0.003038052, 0.002953089, 0.002907197, 0.002870862, 0.002847972, 0.00283192, 0.002819793, 0.002797501, 0.002783044, 0.002765375, 0.002752918, 0.002745741, 0.002739347, 0.002729204, 0.002724784", \
                        "0.003387187, 0.003285379, 0.003210927, 0.003086369, 0.003016152, 0.002958241, 0.002921806, 0.002896546, 0.002877939, 0.002845661, 0.002825943, 0.002801655, 0.002782521, 0.002770558, 0.002756684, 0.002740989, 0.002734348", \
                        "0.003536868, 0.003430224, 0.003346973, 0.003198776, 0.00310934, 0.003034941, 0.002986809, 0.002953091, 0.002928121, 0.002884854, 0.002858944, 0.002828533, 0.002805562, 0.00279084, 0.002772619, 0.00275121, 0.002742168", \
                        "0.003650624, 0.003556788, 0.003470214, 0.003307533, 0.003203953, 0.003114276, 0.003054913, 0.003012751, 0.002981249, 0.002926201, 0.002893131, 0.00285484, 0.002827163, 0.002810041, 0.002788641, 0.002761956, 0.002750273", \
                        "0.003680959, 0.003648972, 0.003569934, 0.003399506, 0.003286793, 0.003186157, 0.00311724, 0.00306789, 0.003030665, 0.002964966, 0.002925167, 0.002879024, 0.00284616, 0.002826454, 0.002802456, 0.002771814, 0.002757789", \
                        "0.003686268, 0.003679423, 0.003647609, 0.003477535, 0.003359692, 0.003250455, 0.003174974, 0.003119216, 0.003076999, 0.003001709, 0.002955666, 0.002902826, 0.00286385, 0.002841323, 0.002814643, 0.002782466, 0.002764876", \
                        "0.003687648, 0.003686152, 0.003677686, 0.003545798, 0.003424085, 0.003309229, 0.003227725, 0.003167175, 0.003120627, 0.003036721, 0.002984897, 0.002924083, 0.00288075, 0.002855306, 0.002825735, 0.002789187, 0.002771551" \
                    );
                }
                receiver_capacitance2_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.0026135, 0.002619969, 0.002624303, 0.002629717, 0.00263077, 0.002629744, 0.002627889, 0.002625937, 0.002624116, 0.002620186, 0.002617386, 0.002613818, 0.002611148, 0.002609567, 0.002607788, 0.002605893, 0.00260515", \
                        "0.002686518, 0.002674528, 0.002666964, 0.00265603, 0.002649139, 0.002642971, 0.002638451, 0.002634881, 0.002631955, 0.002626182, 0.002622252, 0.00261727, 0.002613504, 0.002611246, 0.002608674, 0.002606116, 0.00260481", \
                        "0.002768356, 0.002737322, 0.002717433, 0.002687848, 0.002673012, 0.002660292, 0.002652084, 0.002646184, 0.002641662, 0.002633351, 0.002627996, 0.002621396, 0.002616473, 0.002613524, 0.002610156, 0.002606519, 0.00260508", \
                        "0.002969243, 0.002893813, 0.002845096, 0.002772308, 0.002734756, 0.002707039, 0.002688996, 0.002676677, 0.002667678, 0.002652179, 0.002642868, 0.002631965, 0.002624109, 0.002619473, 0.002614227, 0.002608588, 0.002606364", \
                        "0.003160278, 0.003048516, 0.002974086, 0.002860708, 0.002801467, 0.002755842, 0.002727967, 0.002710085, 0.002696193, 0.002672678, 0.002658931, 0.002643287, 0.002632328, 0.00262596, 0.002618797, 0.002611104, 0.002608058", \
                        "0.003502538, 0.003365314, 0.003246521, 0.00305817, 0.002954831, 0.002873171, 0.002823516, 0.002789065, 0.002764107, 0.002722047, 0.002697933, 0.002670586, 0.002651894, 0.002641305, 0.002629524, 0.002617099, 0.002612204", \
                        "0.003638051, 0.003573561, 0.003481577, 0.003238899, 0.003099504, 0.002987231, 0.002916855, 0.002868035, 0.002831289, 0.002772035, 0.002737067, 0.002698339, 0.002671988, 0.002656934, 0.002640439, 0.002623186, 0.00261644", \
                        "0.003685131, 0.003680677, 0.003668516, 0.003575005, 0.003414726, 0.003229434, 0.003118744, 0.003042021, 0.002984941, 0.002886176, 0.002827905, 0.002762332, 0.002717856, 0.002692934, 0.002665918, 0.002637321, 0.002626255", \
                        "0.003689615, 0.00368944, 0.003688458, 0.003671239, 0.00361107, 0.003466277, 0.003312115, 0.003202558, 0.003126922, 0.002995622, 0.002916476, 0.00282609, 0.002763954, 0.002728892, 0.002690867, 0.002651537, 0.002636121", \
                        "0.003692506, 0.003692648, 0.003692767, 0.003692824, 0.003690513, 0.003673222, 0.003625521, 0.00354649, 0.003449697, 0.003228941, 0.003107282, 0.002967492, 0.002868307, 0.002811292, 0.002748495, 0.002683655, 0.002658853", \
                        "0.003693066, 0.003693234, 0.003693394, 0.003693757, 0.003693981, 0.003693, 0.003686453, 0.003667573, 0.00363177, 0.003466408, 0.003291061, 0.00309942, 0.002968346, 0.00289147, 0.002805573, 0.002715466, 0.002680898", \
                        "0.003693165, 0.003693327, 0.003693483, 0.003693855, 0.003694175, 0.003694486, 0.00369421, 0.003691894, 0.003684625, 0.003622709, 0.003498454, 0.003245336, 0.003077381, 0.002980293, 0.002869913, 0.00275205, 0.002706195", \
                        "0.003693174, 0.003693323, 0.003693466, 0.003693816, 0.003694127, 0.00369449, 0.003694763, 0.003694831, 0.003693745, 0.0036756, 0.003616809, 0.003402691, 0.003180808, 0.003064919, 0.002932373, 0.002788308, 0.002731512", \
                        "0.003693187, 0.003693321, 0.003693451, 0.003693777, 0.00369407, 0.003694421, 0.003694729, 0.003695095, 0.003695119, 0.003690579, 0.003667107, 0.003530279, 0.003288959, 0.00314595, 0.002992904, 0.002824077, 0.002756736", \
                        "0.003693156, 0.003693282, 0.0036934, 0.003693702, 0.003693977, 0.003694309, 0.003694608, 0.003694875, 0.003695204, 0.003694432, 0.003685955, 0.003609722, 0.003402207, 0.003226771, 0.003051471, 0.002859231, 0.002781688" \
                    );
                }
                receiver_capacitance2_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.003626964, 0.003426389, 0.003290664, 0.003078493, 0.002965581, 0.002878515, 0.00282585, 0.002791254, 0.00276625, 0.002725134, 0.002702088, 0.002677205, 0.002660913, 0.002651987, 0.002642478, 0.00263294, 0.00262936", \
                        "0.004036281, 0.003872665, 0.003676224, 0.00332729, 0.003158651, 0.003026609, 0.002945361, 0.002890573, 0.002851237, 0.002785943, 0.002749348, 0.002708767, 0.002681907, 0.00266709, 0.002651213, 0.002635364, 0.002629154", \
                        "0.004041172, 0.003999745, 0.003931237, 0.003620134, 0.003347841, 0.003169903, 0.003062799, 0.00298994, 0.002937222, 0.002848836, 0.002798328, 0.002743211, 0.002706025, 0.002685398, 0.002663219, 0.002640755, 0.002632265", \
                        "0.003924437, 0.003926618, 0.003923587, 0.003892124, 0.003799046, 0.003568624, 0.003343077, 0.003213049, 0.003130121, 0.002992418, 0.002912456, 0.002823386, 0.00276399, 0.002730304, 0.002693853, 0.002656686, 0.002642575", \
                        "0.003835589, 0.003850931, 0.003859409, 0.003865697, 0.00385648, 0.00380272, 0.003678673, 0.003507426, 0.003348308, 0.003132152, 0.003024222, 0.002903505, 0.002821343, 0.002775872, 0.002725489, 0.00267383, 0.002654145", \
                        "0.003716688, 0.003741684, 0.003759842, 0.003790199, 0.003805647, 0.003814625, 0.003814907, 0.003801605, 0.003766348, 0.003551123, 0.003301369, 0.003083211, 0.002952776, 0.002878791, 0.002798497, 0.002714261, 0.002681918", \
                        "0.00363956, 0.003674737, 0.003697845, 0.003735069, 0.003757405, 0.003776383, 0.003788023, 0.003794953, 0.003797388, 0.003763193, 0.003637563, 0.00328364, 0.003080591, 0.002980096, 0.002869468, 0.002754584, 0.002709894", \
                        "0.003492611, 0.003553306, 0.003593502, 0.003655134, 0.003687979, 0.003714363, 0.00373174, 0.003744486, 0.00375435, 0.003771701, 0.003777864, 0.003721072, 0.003457107, 0.003215774, 0.003028923, 0.002845062, 0.002773916", \
                        "0.003370752, 0.003450065, 0.003504104, 0.003588969, 0.003634776, 0.003671017, 0.003693821, 0.003709794, 0.003721847, 0.003743953, 0.00375815, 0.003770194, 0.003716374, 0.003542593, 0.003191409, 0.002933675, 0.002835602", \
                        "0.003156541, 0.003258309, 0.003332726, 0.003457206, 0.003527876, 0.003585189, 0.003621558, 0.003646757, 0.003665307, 0.003697447, 0.003717044, 0.00374111, 0.003759117, 0.003761058, 0.00365299, 0.0031336, 0.002975784", \
                        "0.003007522, 0.00311413, 0.003197348, 0.003345876, 0.003434855, 0.003509189, 0.003557257, 0.003590924, 0.003615846, 0.003658997, 0.003684806, 0.003715039, 0.003737795, 0.003752031, 0.003756381, 0.003406514, 0.003112942", \
                        "0.00289416, 0.002987964, 0.003074508, 0.003237123, 0.003340653, 0.00343027, 0.003489579, 0.003531696, 0.003563156, 0.003618103, 0.003651084, 0.003689222, 0.003716725, 0.003733688, 0.003753982, 0.003662044, 0.003311998", \
                        "0.002864069, 0.002896022, 0.002975034, 0.003145401, 0.003258067, 0.003359065, 0.003427517, 0.003476823, 0.00351401, 0.003579618, 0.003619338, 0.003665345, 0.003698053, 0.003717623, 0.003741339, 0.003742574, 0.003542636", \
                        "0.002858954, 0.002865767, 0.002897558, 0.003067577, 0.003185372, 0.00329456, 0.003370326, 0.00342571, 0.003467891, 0.003543099, 0.00358907, 0.003642617, 0.003680618, 0.003703022, 0.003729487, 0.003756389, 0.003677577", \
                        "0.002857689, 0.002859157, 0.002867695, 0.002999433, 0.003121101, 0.003235906, 0.00331742, 0.003377884, 0.003424394, 0.003508224, 0.003559979, 0.003620678, 0.00366388, 0.00368921, 0.003718584, 0.003753349, 0.003733918" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_15x17_inv_1") {
                    values ( \
                        "0.01534995, 0.01973899, 0.02412137, 0.03582063, 0.0475174, 0.06313561, 0.07875197, 0.09436898, 0.1099849, 0.1516842, 0.1933821, 0.2767784, 0.3881254, 0.4994722, 0.7221647, 1.316825, 1.911489", \
                        "0.01534119, 0.01972736, 0.02411794, 0.03583561, 0.0475383, 0.06315255, 0.07877094, 0.0943888, 0.110002, 0.1517008, 0.1934002, 0.2767959, 0.3881427, 0.4994895, 0.7221818, 1.316842, 1.911505", \
                        "0.01534192, 0.01972833, 0.02411908, 0.03583327, 0.0475643, 0.06317812, 0.07878998, 0.09440895, 0.1100208, 0.151721, 0.193419, 0.2768134, 0.3881605, 0.4995064, 0.7221989, 1.316859, 1.911522", \
                        "0.01661122, 0.02035855, 0.02431183, 0.03583489, 0.0475495, 0.06323029, 0.07883914, 0.09446256, 0.1100691, 0.1517688, 0.1934641, 0.2768523, 0.3882027, 0.4995454, 0.7222372, 1.316898, 1.911561", \
                        "0.01936864, 0.02262658, 0.02616646, 0.0364612, 0.04755026, 0.06318438, 0.0788118, 0.09449186, 0.1101314, 0.1518218, 0.1935143, 0.276905, 0.3882468, 0.4995907, 0.7222797, 1.316938, 1.911601", \
                        "0.02627259, 0.03002234, 0.03271684, 0.04121589, 0.05083172, 0.06467746, 0.07942301, 0.09454217, 0.1101602, 0.1518973, 0.1936071, 0.2770082, 0.3883521, 0.4996805, 0.7223799, 1.317033, 1.911694", \
                        "0.03158241, 0.0358743, 0.03969682, 0.04800295, 0.05639686, 0.06888087, 0.08249601, 0.09659495, 0.1109945, 0.1519198, 0.1936106, 0.2770384, 0.3884486, 0.4997742, 0.7224823, 1.31713, 1.911786", \
                        "0.04230288, 0.04779859, 0.05262589, 0.06355423, 0.07288805, 0.08358874, 0.09488125, 0.1069974, 0.1197385, 0.1563273, 0.1951837, 0.2771164, 0.3884786, 0.4999381, 0.7227177, 1.317363, 1.911999", \
                        "0.05127858, 0.05795484, 0.06375497, 0.07671882, 0.0875466, 0.1000944, 0.1112272, 0.1217912, 0.1330953, 0.1661376, 0.2020713, 0.2792285, 0.388559, 0.4999708, 0.7228072, 1.317602, 1.912247", \
                        "0.06801554, 0.07698395, 0.08480108, 0.1022082, 0.1163875, 0.1324506, 0.1466663, 0.1593771, 0.1711203, 0.1996315, 0.229979, 0.2975856, 0.3967244, 0.5020507, 0.7228767, 1.317865, 1.912822", \
                        "0.08178857, 0.0924816, 0.1019452, 0.1231145, 0.1404778, 0.1599105, 0.1769394, 0.1919395, 0.2055972, 0.2381944, 0.26675, 0.3268315, 0.4172461, 0.5153489, 0.7251441, 1.317901, 1.912994", \
                        "0.09592032, 0.1080665, 0.1189888, 0.1437831, 0.1643326, 0.1873831, 0.2072171, 0.2249912, 0.2409582, 0.2783627, 0.310885, 0.3683697, 0.4502929, 0.5409066, 0.7383843, 1.318071, 1.913053", \
                        "0.1090576, 0.1222899, 0.1343063, 0.1620716, 0.1853471, 0.2117161, 0.2343611, 0.254682, 0.2728274, 0.314923, 0.3510503, 0.4135108, 0.4898967, 0.5740201, 0.7603124, 1.319439, 1.913078", \
                        "0.1215792, 0.1356872, 0.148603, 0.1788114, 0.2044153, 0.2336175, 0.2588969, 0.2815316, 0.3017096, 0.3484134, 0.3882744, 0.4561086, 0.5335469, 0.6122724, 0.7884753, 1.327042, 1.913166", \
                        "0.1337153, 0.1485278, 0.1622072, 0.1944159, 0.2220113, 0.2538678, 0.2814627, 0.3060239, 0.3284368, 0.3796844, 0.4229945, 0.4962755, 0.57882, 0.6544029, 0.8213976, 1.34113, 1.913966" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
