/* sky130_fd_sc_hd__inv_4_extracted_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__inv_4_extracted_tt") {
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
    lu_table_template ("del_14x16_inv_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.001056375, 0.00161275, 0.00340734, 0.00520193, 0.00809615, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.368812, 0.563059");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (12 and 43 of 288), 12 x 13 (1 and 6 of 1056), 14 x 16 (0 and 0 of 1560) */
        area : 6.256;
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.0167788; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, +0.000% fall */
            capacitance : 0.00960086;
            fall_capacitance : 0.009600523;
            rise_capacitance : 0.00960086;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.563059;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* side states none; slowest at the reference point: cell_rise none fall, cell_fall none rise; largest receiver capacitance there: rise none, fall none */
                cell_fall ("del_14x16_inv_4") {
                    values ( \
                        "0.01104398, 0.01157538, 0.01209712, 0.01372712, 0.01530094, 0.01776656, 0.02018134, 0.02493322, 0.03252036, 0.04006485, 0.05510534, 0.0793154, 0.1035066, 0.1518696, 0.307825, 0.4637678", \
                        "0.01485544, 0.01558466, 0.0162715, 0.01826209, 0.01994956, 0.02243686, 0.0248797, 0.02968309, 0.03730981, 0.04487058, 0.05992869, 0.08416834, 0.1083743, 0.1567527, 0.3127244, 0.4686723", \
                        "0.01748543, 0.01844565, 0.01935139, 0.02198112, 0.02428079, 0.02752005, 0.03035841, 0.03527035, 0.0429148, 0.05049531, 0.06556502, 0.08977866, 0.1139979, 0.1623888, 0.3183743, 0.4743268", \
                        "0.01930482, 0.02045716, 0.02154375, 0.02470266, 0.02746689, 0.03136441, 0.03477902, 0.0406632, 0.04858526, 0.05616428, 0.07124621, 0.09546289, 0.1196343, 0.1680332, 0.3240282, 0.4799837", \
                        "0.02189774, 0.02341816, 0.02485231, 0.02901953, 0.03266816, 0.03781419, 0.04232234, 0.050084, 0.06043787, 0.06918106, 0.08443328, 0.1086413, 0.1328105, 0.1810936, 0.3370745, 0.4930318", \
                        "0.0232137, 0.02504734, 0.0267744, 0.03178669, 0.03617484, 0.04236271, 0.04778395, 0.05711265, 0.06954396, 0.08001728, 0.09757075, 0.1218995, 0.1460481, 0.194323, 0.3501376, 0.5060916", \
                        "0.02370987, 0.02614103, 0.02843167, 0.03507628, 0.0408864, 0.04907376, 0.05624092, 0.0685693, 0.08496981, 0.09876484, 0.1217872, 0.1517209, 0.1767688, 0.2249443, 0.3804455, 0.5362475", \
                        "0.02221561, 0.02514575, 0.02790727, 0.03591262, 0.04291726, 0.0527797, 0.06141165, 0.07624997, 0.09597847, 0.1125505, 0.1401666, 0.1759762, 0.2056952, 0.2557464, 0.4110685, 0.5665429", \
                        "0.01491455, 0.01878555, 0.02243081, 0.03301868, 0.04228154, 0.05534145, 0.06677266, 0.08642302, 0.1125252, 0.134431, 0.1708677, 0.2179577, 0.2568842, 0.3211743, 0.4819323, 0.6372147", \
                        "0.004661911, 0.009301374, 0.01367339, 0.02637247, 0.03749731, 0.05319301, 0.06694018, 0.09059157, 0.1220281, 0.1484062, 0.1922332, 0.2487953, 0.2954813, 0.3723638, 0.5532082, 0.7081345", \
                        "-0.009204103, -0.003815261, 0.001265987, 0.01604413, 0.02901013, 0.0473187, 0.06338296, 0.09102736, 0.1278137, 0.1586898, 0.209994, 0.2761383, 0.3306596, 0.4202891, 0.6301803, 0.7901931", \
                        "-0.02448037, -0.01844213, -0.01274541, 0.003848688, 0.01843387, 0.03904115, 0.05714257, 0.08833537, 0.1298829, 0.1647742, 0.2227777, 0.297541, 0.3590877, 0.4602265, 0.6963544, 0.8722561", \
                        "-0.04074013, -0.03412654, -0.02787957, -0.009657165, 0.006367194, 0.02906002, 0.04900512, 0.08340658, 0.1292843, 0.1678386, 0.2319517, 0.314621, 0.3826594, 0.4943245, 0.7545462, 0.9479537", \
                        "-0.05772303, -0.0505904, -0.04383928, -0.02414844, -0.006795225, 0.0177959, 0.03942609, 0.076786, 0.1266457, 0.1685838, 0.2383707, 0.3283592, 0.4024177, 0.5239272, 0.806641, 1.016327" \
                    );
                }
                cell_rise ("del_14x16_inv_4") {
                    values ( \
                        "0.01865108, 0.01987536, 0.02108232, 0.02487912, 0.02856161, 0.03434963, 0.04000751, 0.05109783, 0.06867253, 0.08607535, 0.1206732, 0.176256, 0.2317463, 0.34263, 0.700078, 1.057458", \
                        "0.02427712, 0.02541603, 0.02654991, 0.03017414, 0.03375525, 0.0394596, 0.04509514, 0.05621058, 0.0739058, 0.09142164, 0.1261818, 0.1819158, 0.2374922, 0.3484694, 0.7060225, 1.063438", \
                        "0.03118357, 0.03237982, 0.03346345, 0.03695434, 0.04044024, 0.04603773, 0.05160507, 0.06265888, 0.08031036, 0.09783365, 0.1326733, 0.1885115, 0.2441602, 0.3552229, 0.7128811, 1.070334", \
                        "0.03670895, 0.03824559, 0.03969342, 0.04390601, 0.04737853, 0.05288872, 0.0583916, 0.06936904, 0.08696643, 0.1044617, 0.1392738, 0.1951736, 0.2508676, 0.3619969, 0.7197458, 1.077233", \
                        "0.04745447, 0.04948256, 0.05138956, 0.05690849, 0.06173383, 0.06854723, 0.07447337, 0.08528871, 0.102737, 0.1201559, 0.1549029, 0.2107136, 0.2664549, 0.3776794, 0.7355906, 1.093148", \
                        "0.05651761, 0.05897253, 0.06127939, 0.06794697, 0.07375331, 0.08192286, 0.08908157, 0.1014599, 0.1188161, 0.1361481, 0.1708019, 0.2265597, 0.2821848, 0.393442, 0.7514644, 1.109077", \
                        "0.07398988, 0.07727116, 0.08035265, 0.0892597, 0.0970085, 0.1078762, 0.117349, 0.1336082, 0.155258, 0.1735206, 0.2079573, 0.2635487, 0.3191022, 0.4300934, 0.7881495, 1.145849", \
                        "0.08885774, 0.09280111, 0.09651436, 0.107272, 0.1166486, 0.1298061, 0.141275, 0.1608991, 0.1869107, 0.2087708, 0.2454727, 0.3008749, 0.3563228, 0.4672507, 0.8249526, 1.182679", \
                        "0.1184757, 0.1235778, 0.128401, 0.1424778, 0.1548436, 0.1722976, 0.187559, 0.213724, 0.2483131, 0.2772288, 0.3252344, 0.3874796, 0.4427384, 0.5533709, 0.9104153, 1.267752", \
                        "0.1448472, 0.1508082, 0.1564614, 0.1730487, 0.1877262, 0.2085731, 0.2268981, 0.2584506, 0.3002587, 0.3352014, 0.3930578, 0.4675771, 0.5292695, 0.6399695, 0.996617, 1.353314", \
                        "0.1731175, 0.1798756, 0.1863003, 0.2052203, 0.2220574, 0.2460944, 0.2673582, 0.3041411, 0.3531577, 0.3941901, 0.4621313, 0.5493337, 0.6211398, 0.7400419, 1.096199, 1.452798", \
                        "0.1999778, 0.2074039, 0.2144785, 0.2353491, 0.2539872, 0.2807259, 0.3044718, 0.345755, 0.4010546, 0.4475006, 0.5244828, 0.623265, 0.704353, 0.8377102, 1.196004, 1.552417", \
                        "0.2258756, 0.233886, 0.2415197, 0.2640908, 0.2842933, 0.3133792, 0.339281, 0.3845205, 0.4454251, 0.4967424, 0.5819957, 0.6914022, 0.7811332, 0.928211, 1.295984, 1.652181", \
                        "0.2510768, 0.2596021, 0.2677295, 0.2918202, 0.3134221, 0.3445758, 0.372417, 0.4211867, 0.4871202, 0.5428963, 0.6357806, 0.7551042, 0.8529417, 1.012988, 1.396134, 1.752002" \
                    );
                }
                fall_transition ("del_14x16_inv_4") {
                    values ( \
                        "0.004839219, 0.005425496, 0.006012852, 0.007907352, 0.009801161, 0.0128611, 0.01592031, 0.02203823, 0.03189388, 0.04175407, 0.06146813, 0.09326684, 0.1250645, 0.1886607, 0.3937903, 0.5989206", \
                        "0.007095253, 0.007583091, 0.007949888, 0.009292133, 0.01079108, 0.01340786, 0.01618163, 0.02204014, 0.03190062, 0.04177381, 0.0614982, 0.09329463, 0.125091, 0.1886855, 0.3938128, 0.598942", \
                        "0.009561219, 0.01017869, 0.01076453, 0.01248811, 0.0140381, 0.0161516, 0.0184357, 0.02347789, 0.0323712, 0.04181866, 0.06151438, 0.09333882, 0.1251302, 0.1887187, 0.3938372, 0.5989692", \
                        "0.01182497, 0.0125488, 0.01322927, 0.01523037, 0.01700899, 0.01957652, 0.02185335, 0.02618288, 0.0341887, 0.04292288, 0.06162142, 0.09334308, 0.125171, 0.1887492, 0.3938675, 0.5989935", \
                        "0.01649412, 0.01743377, 0.01831307, 0.02086331, 0.02311036, 0.02631146, 0.02916674, 0.03420498, 0.041155, 0.04842008, 0.06480959, 0.09402487, 0.1251658, 0.1888127, 0.3939453, 0.5990669", \
                        "0.02064715, 0.02177116, 0.02282525, 0.02586147, 0.02851683, 0.03227714, 0.03559971, 0.04144002, 0.04942972, 0.05634691, 0.07071958, 0.09743013, 0.1265897, 0.1888421, 0.3940382, 0.5991439", \
                        "0.02906457, 0.03055752, 0.03195054, 0.03596108, 0.03943162, 0.04430155, 0.04857758, 0.05598359, 0.06601114, 0.07464442, 0.0895106, 0.1116711, 0.1368393, 0.1928255, 0.3941744, 0.5993319", \
                        "0.03654172, 0.03834216, 0.04002977, 0.04485371, 0.04902381, 0.05485788, 0.05994953, 0.06872373, 0.08052299, 0.09059234, 0.1077841, 0.1308763, 0.1528086, 0.2032818, 0.3943693, 0.5995252", \
                        "0.0518999, 0.05427776, 0.05649932, 0.06288167, 0.06839463, 0.07608974, 0.08278037, 0.09423891, 0.1094998, 0.1224081, 0.1442121, 0.1730966, 0.1976862, 0.2409465, 0.4082001, 0.6009597", \
                        "0.06574357, 0.06859923, 0.07125837, 0.07891422, 0.08554746, 0.09479772, 0.1028433, 0.1165975, 0.1348229, 0.1501466, 0.1759209, 0.2097966, 0.2383725, 0.2868806, 0.436334, 0.6145812", \
                        "0.08059649, 0.08390905, 0.08700957, 0.09592817, 0.1036745, 0.1144914, 0.1238983, 0.1399676, 0.1611989, 0.1790596, 0.2088625, 0.2478202, 0.2805081, 0.3356632, 0.4796356, 0.6430658", \
                        "0.09466412, 0.09836488, 0.1018445, 0.111874, 0.120618, 0.1328124, 0.1434384, 0.1615908, 0.1855629, 0.2056573, 0.2391622, 0.2827778, 0.3192339, 0.380413, 0.5305314, 0.680676", \
                        "0.1081614, 0.1122129, 0.1160191, 0.1270637, 0.136685, 0.150163, 0.1619046, 0.1819722, 0.2084733, 0.2306415, 0.2675689, 0.3154353, 0.3553261, 0.4221133, 0.5843595, 0.7248411", \
                        "0.1212314, 0.1255958, 0.1297072, 0.1416726, 0.1520984, 0.1667605, 0.1795272, 0.2013542, 0.2302018, 0.254308, 0.2944343, 0.346353, 0.3895031, 0.4614701, 0.6353185, 0.7745323" \
                    );
                }
                receiver_capacitance1_fall ("del_14x16_inv_4") {
                    values ( \
                        "0.007017448, 0.007033648, 0.007048832, 0.007091143, 0.00715133, 0.007178019, 0.007219578, 0.00727849, 0.007335673, 0.007369814, 0.007408312, 0.007438076, 0.007468383, 0.007468738, 0.007484927, 0.007490104", \
                        "0.007277102, 0.007283699, 0.007289769, 0.00730633, 0.007319687, 0.007336762, 0.007349915, 0.007368434, 0.007399308, 0.007421757, 0.007449908, 0.007473952, 0.007487078, 0.007500977, 0.007516217, 0.007521237", \
                        "0.007380432, 0.007386544, 0.007387801, 0.007397557, 0.00740544, 0.007415059, 0.0074224, 0.007432847, 0.007442221, 0.007449624, 0.007469703, 0.007488557, 0.007499562, 0.007511786, 0.007525878, 0.007530679", \
                        "0.007433379, 0.007435823, 0.007438132, 0.007444591, 0.007449978, 0.007456474, 0.007461416, 0.007468377, 0.007474193, 0.007476649, 0.00748226, 0.007497227, 0.007506489, 0.007517244, 0.007530259, 0.007534843", \
                        "0.00749598, 0.007496753, 0.007497511, 0.007499859, 0.007501968, 0.007504877, 0.00750724, 0.007510712, 0.00751334, 0.007514309, 0.007513613, 0.007509873, 0.007516209, 0.007524265, 0.007535098, 0.007539208", \
                        "0.007528135, 0.007528166, 0.007528227, 0.007528681, 0.007529215, 0.007530323, 0.007531349, 0.007533293, 0.007534144, 0.007534393, 0.007533409, 0.007528333, 0.00752254, 0.00752862, 0.007537639, 0.007541316", \
                        "0.007566129, 0.007565496, 0.007564921, 0.007563546, 0.007562498, 0.007561451, 0.00756073, 0.007559785, 0.00755886, 0.007565155, 0.00755655, 0.007552529, 0.007548134, 0.007538237, 0.007541103, 0.007543921", \
                        "0.007585503, 0.007584641, 0.00758384, 0.007583252, 0.007580114, 0.00757816, 0.007576655, 0.007574442, 0.007572389, 0.007570987, 0.00756892, 0.007565113, 0.007561442, 0.007553929, 0.007543399, 0.007545517", \
                        "0.007609459, 0.007608503, 0.007607594, 0.007605, 0.007602768, 0.007599878, 0.007597498, 0.007593685, 0.007589819, 0.007587305, 0.007583806, 0.007579883, 0.007576826, 0.007571588, 0.007553969, 0.007555867", \
                        "0.007622789, 0.007621829, 0.00762091, 0.007618239, 0.007615895, 0.007613759, 0.007610144, 0.007605863, 0.007601175, 0.007597748, 0.007592932, 0.007588239, 0.007585226, 0.007580698, 0.007566616, 0.00756629", \
                        "0.007632112, 0.007631216, 0.007630356, 0.007627819, 0.007625552, 0.00762246, 0.00761979, 0.007615823, 0.007610958, 0.007606484, 0.007601007, 0.007595595, 0.007591986, 0.007586891, 0.007574918, 0.007574294", \
                        "0.007638175, 0.007637348, 0.00763655, 0.007634178, 0.007632031, 0.007629052, 0.007626441, 0.007622033, 0.007616832, 0.007612844, 0.007606978, 0.007601132, 0.007597189, 0.007591791, 0.007580551, 0.007579597", \
                        "0.007642453, 0.007641689, 0.007640948, 0.007638733, 0.007636711, 0.007633868, 0.007631349, 0.007627036, 0.007621833, 0.007617767, 0.007611678, 0.007605537, 0.007601348, 0.007595685, 0.00758489, 0.007583492", \
                        "0.007645642, 0.007644932, 0.007644243, 0.007642171, 0.007641155, 0.007637559, 0.00763514, 0.007630952, 0.007626391, 0.007621733, 0.007615528, 0.007609182, 0.007604809, 0.007598888, 0.007588357, 0.007586641" \
                    );
                }
                receiver_capacitance1_rise ("del_14x16_inv_4") {
                    values ( \
                        "0.007171034, 0.007252299, 0.007327187, 0.007537529, 0.007686616, 0.007869665, 0.007996694, 0.008156169, 0.008300087, 0.008378565, 0.008459999, 0.008517919, 0.008561637, 0.008573048, 0.008600311, 0.00860876", \
                        "0.007730574, 0.007762783, 0.007794436, 0.007890139, 0.007973955, 0.008084116, 0.008169065, 0.008287049, 0.008395074, 0.008453981, 0.008517371, 0.008569574, 0.008595257, 0.008620514, 0.00864611, 0.008654092", \
                        "0.008094736, 0.008104792, 0.008115702, 0.008153965, 0.00819302, 0.008251604, 0.008302035, 0.008379686, 0.008459066, 0.008506551, 0.008556986, 0.008590498, 0.008613252, 0.008636058, 0.008659606, 0.008667039", \
                        "0.008329587, 0.008328436, 0.008328738, 0.008336522, 0.008350183, 0.008376976, 0.0084042, 0.008452044, 0.008507403, 0.008547271, 0.008585305, 0.008613108, 0.008623911, 0.0086443, 0.008665821, 0.008672712", \
                        "0.008663253, 0.008648078, 0.008635429, 0.008606801, 0.008590032, 0.00857691, 0.008572974, 0.008576958, 0.008592646, 0.008607909, 0.00863012, 0.008648446, 0.008656355, 0.008658869, 0.008673466, 0.008679132", \
                        "0.008861506, 0.008839922, 0.008820689, 0.008772522, 0.00873994, 0.00870744, 0.008687606, 0.008667246, 0.00865789, 0.00865815, 0.008664575, 0.008672985, 0.008677457, 0.00867915, 0.008678424, 0.008682896", \
                        "0.009148599, 0.009116626, 0.009089773, 0.009024341, 0.008976825, 0.008920232, 0.008878907, 0.008823077, 0.008774122, 0.008747601, 0.008725914, 0.008715418, 0.008711576, 0.00870759, 0.008693214, 0.00868915", \
                        "0.009354101, 0.009306255, 0.009266959, 0.009176465, 0.009116926, 0.009051467, 0.009004677, 0.008938162, 0.008871693, 0.008831113, 0.008786518, 0.008755615, 0.008741276, 0.008728621, 0.008714841, 0.00869727", \
                        "0.009747706, 0.009668635, 0.00960322, 0.00945204, 0.009354013, 0.009251511, 0.009184498, 0.009099388, 0.009018533, 0.008965507, 0.008897533, 0.008839137, 0.00880787, 0.008776126, 0.008741151, 0.008725997", \
                        "0.01007011, 0.009969318, 0.009884792, 0.009685904, 0.009554732, 0.009416359, 0.009325967, 0.009213472, 0.009113663, 0.009053291, 0.008976643, 0.008904829, 0.008862709, 0.008816564, 0.008764739, 0.00874571", \
                        "0.01037682, 0.01026048, 0.01016115, 0.00992171, 0.009759919, 0.009586432, 0.009471892, 0.009328812, 0.0092035, 0.009130942, 0.009044592, 0.008965028, 0.008915552, 0.008857553, 0.008788607, 0.008763808", \
                        "0.01062886, 0.01050447, 0.01039635, 0.01012902, 0.009943563, 0.009741012, 0.009605504, 0.009434689, 0.009284521, 0.009198463, 0.009099619, 0.009013335, 0.008959604, 0.008893708, 0.008810396, 0.008779931", \
                        "0.0108374, 0.01071032, 0.01059784, 0.01031262, 0.01010939, 0.009883051, 0.009730921, 0.009533752, 0.009360303, 0.009260879, 0.009148265, 0.009053974, 0.008996957, 0.008925766, 0.008830689, 0.008794905", \
                        "0.01101063, 0.0108848, 0.01077129, 0.01047592, 0.01025984, 0.01001435, 0.009846673, 0.009628236, 0.009432212, 0.009319955, 0.009193341, 0.009089866, 0.009029424, 0.008954322, 0.008849744, 0.008809038" \
                    );
                }
                receiver_capacitance2_fall ("del_14x16_inv_4") {
                    values ( \
                        "0.008159755, 0.008151869, 0.008145497, 0.008131121, 0.008121016, 0.008108188, 0.008098928, 0.008086108, 0.008073954, 0.008066863, 0.008059097, 0.008053304, 0.008051258, 0.008047569, 0.008044621, 0.008043687", \
                        "0.008831318, 0.008751518, 0.008687208, 0.008544418, 0.008456132, 0.008367381, 0.008311687, 0.008244801, 0.008187052, 0.008155152, 0.008120861, 0.008095256, 0.008082391, 0.008069496, 0.00805611, 0.008051861", \
                        "0.009599738, 0.009447341, 0.00932179, 0.009036084, 0.008856165, 0.008674451, 0.008560755, 0.00842585, 0.008314943, 0.008254786, 0.008189921, 0.008141674, 0.008117436, 0.008093086, 0.008067715, 0.008059627", \
                        "0.01027038, 0.01006748, 0.009898013, 0.009503127, 0.009245231, 0.008978894, 0.008810096, 0.008608503, 0.008442473, 0.008353304, 0.008258406, 0.008187521, 0.008151973, 0.008116273, 0.008079042, 0.008067149", \
                        "0.01123293, 0.01111925, 0.01098677, 0.01049693, 0.01006634, 0.009635781, 0.009360284, 0.009020955, 0.008734635, 0.008578996, 0.008414093, 0.008292595, 0.008231065, 0.008169303, 0.008104867, 0.008084269", \
                        "0.01147283, 0.0114424, 0.01140035, 0.01117822, 0.01084702, 0.01027129, 0.009867515, 0.009411271, 0.00901861, 0.008801134, 0.008568269, 0.008395961, 0.008309669, 0.008222049, 0.008130553, 0.008101288", \
                        "0.01154102, 0.01154043, 0.01153907, 0.01152446, 0.01148032, 0.01130892, 0.01100975, 0.01029071, 0.00962925, 0.009289455, 0.00891487, 0.00863056, 0.008486727, 0.008342368, 0.008189359, 0.008140239", \
                        "0.01154904, 0.01154958, 0.01155003, 0.01155056, 0.01154765, 0.0115222, 0.0114456, 0.01108261, 0.01024993, 0.009743023, 0.009245287, 0.008859439, 0.008661152, 0.008459944, 0.008247807, 0.008179023", \
                        "0.01155138, 0.01155217, 0.0115529, 0.01155503, 0.01155678, 0.01155887, 0.011559, 0.01153705, 0.01132994, 0.01086972, 0.009961992, 0.00935895, 0.00904885, 0.00872611, 0.008380125, 0.008267759", \
                        "0.01154928, 0.01155012, 0.01155091, 0.01155322, 0.01155518, 0.01155786, 0.01156003, 0.01156226, 0.01153834, 0.01141219, 0.01077009, 0.009826153, 0.009414068, 0.0089834, 0.008510008, 0.008354972", \
                        "0.01154692, 0.01154771, 0.01154846, 0.01155071, 0.01155269, 0.01155544, 0.01155776, 0.01156147, 0.0115636, 0.01154558, 0.01131649, 0.01044359, 0.009814181, 0.009267391, 0.00865744, 0.008453668", \
                        "0.01154505, 0.01154579, 0.01154649, 0.01154861, 0.01155051, 0.0115532, 0.01155551, 0.01155933, 0.01156376, 0.0115641, 0.01150082, 0.01099298, 0.01026556, 0.009537925, 0.008802045, 0.008551469", \
                        "0.01154368, 0.01154436, 0.01154501, 0.011547, 0.0115488, 0.01155138, 0.01155363, 0.01155741, 0.01156207, 0.01156519, 0.01155205, 0.01130928, 0.01073475, 0.009802466, 0.008943629, 0.008648253", \
                        "0.01154248, 0.01154312, 0.01154372, 0.01154558, 0.01154728, 0.01154974, 0.01155192, 0.01155561, 0.01156027, 0.01156381, 0.01156438, 0.0114602, 0.01108539, 0.01009076, 0.009082033, 0.008743629" \
                    );
                }
                receiver_capacitance2_rise ("del_14x16_inv_4") {
                    values ( \
                        "0.009091832, 0.008947679, 0.008825022, 0.008527237, 0.008322521, 0.00809993, 0.007952956, 0.007773577, 0.007623726, 0.007544749, 0.007464249, 0.007407943, 0.00738191, 0.007355115, 0.007329301, 0.007321346", \
                        "0.01069729, 0.01041849, 0.01015573, 0.009553882, 0.009168602, 0.008760865, 0.008494806, 0.008168664, 0.007895228, 0.007748658, 0.007595464, 0.007484027, 0.007429606, 0.007376186, 0.007321955, 0.007304975", \
                        "0.01099585, 0.01096161, 0.01091122, 0.01061448, 0.01016053, 0.009499639, 0.009103771, 0.008627108, 0.008222244, 0.008001285, 0.007767934, 0.007598443, 0.00751336, 0.007429044, 0.00734258, 0.007315329", \
                        "0.01080712, 0.0108069, 0.01080389, 0.010765, 0.01065053, 0.0102628, 0.009754287, 0.009071295, 0.008544049, 0.008253672, 0.007943224, 0.00771491, 0.007601699, 0.007487013, 0.007368624, 0.007331148", \
                        "0.01049921, 0.0105142, 0.01052667, 0.01055469, 0.01056977, 0.01056746, 0.01050936, 0.01013707, 0.009281431, 0.008818053, 0.008342446, 0.007984477, 0.007804101, 0.007623998, 0.007433645, 0.007372786", \
                        "0.01031167, 0.01033312, 0.01035221, 0.01040002, 0.01043222, 0.01046387, 0.01047971, 0.01044377, 0.01004737, 0.009422489, 0.008728937, 0.008250288, 0.008006194, 0.007759417, 0.007500481, 0.007416511", \
                        "0.01003527, 0.01006714, 0.0100939, 0.01015908, 0.01020635, 0.01026264, 0.01030365, 0.01035849, 0.01039075, 0.01031304, 0.009709572, 0.008842131, 0.008460053, 0.008069404, 0.007653668, 0.007518671", \
                        "0.009834405, 0.009882168, 0.009921378, 0.01001165, 0.01007097, 0.01013619, 0.01018272, 0.01024871, 0.0103142, 0.01034661, 0.01024387, 0.009503736, 0.008897848, 0.00837092, 0.007804207, 0.0076202", \
                        "0.009445472, 0.009524478, 0.009589828, 0.009740839, 0.009838693, 0.009941009, 0.01000783, 0.01009254, 0.010173, 0.01022561, 0.01029067, 0.0102679, 0.009956036, 0.009046688, 0.008141761, 0.007846283", \
                        "0.009125137, 0.009225849, 0.009310315, 0.009509052, 0.009640072, 0.009778281, 0.009868505, 0.009980655, 0.01008013, 0.01014015, 0.01021607, 0.01028248, 0.01026871, 0.009799632, 0.008468326, 0.008068527", \
                        "0.008819677, 0.008935965, 0.009035231, 0.009274544, 0.009436204, 0.009609548, 0.009723942, 0.009866723, 0.009991745, 0.01006401, 0.01014975, 0.01022857, 0.01027255, 0.0101957, 0.008836483, 0.008318839", \
                        "0.008568411, 0.008692753, 0.008800813, 0.009068016, 0.009253356, 0.009455776, 0.009591151, 0.009761694, 0.0099116, 0.00999739, 0.01009569, 0.01018145, 0.01023426, 0.01027117, 0.009251996, 0.00856311", \
                        "0.008360471, 0.008487497, 0.008599922, 0.008885025, 0.009088144, 0.009314356, 0.009467834, 0.009663276, 0.009836482, 0.009935659, 0.01004777, 0.01014158, 0.01019808, 0.01026293, 0.009679907, 0.008805244", \
                        "0.008187603, 0.008313376, 0.008426843, 0.008722088, 0.008938065, 0.009183436, 0.009352442, 0.009570154, 0.00976498, 0.009877001, 0.01000314, 0.01010617, 0.01016616, 0.01023936, 0.009977993, 0.009065153" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_14x16_inv_4") {
                    values ( \
                        "0.01218434, 0.01364525, 0.01510795, 0.01982498, 0.02453782, 0.03213531, 0.03972849, 0.05491039, 0.07939075, 0.1038723, 0.1528297, 0.2317853, 0.3107409, 0.4686481, 0.9779772, 1.487306", \
                        "0.01220461, 0.01365067, 0.01510982, 0.019823, 0.02454102, 0.03214648, 0.03974113, 0.05495089, 0.07943427, 0.1039103, 0.1528662, 0.2318216, 0.3107766, 0.4686829, 0.9780109, 1.48734", \
                        "0.01469627, 0.01577038, 0.01689367, 0.0207913, 0.02496774, 0.03214791, 0.03974735, 0.05493948, 0.07946316, 0.1039546, 0.1529152, 0.2318626, 0.310819, 0.4687245, 0.978051, 1.487379", \
                        "0.01817801, 0.01900839, 0.01992234, 0.02324, 0.02694138, 0.03342034, 0.04029932, 0.05494765, 0.07945191, 0.1039717, 0.1529698, 0.2319065, 0.3108608, 0.4687617, 0.9780918, 1.487417", \
                        "0.02427405, 0.0256588, 0.02697299, 0.03086313, 0.03383592, 0.03902569, 0.04483, 0.0575944, 0.08006617, 0.1039747, 0.1529812, 0.2320174, 0.3109556, 0.468867, 0.9781871, 1.487513", \
                        "0.02958782, 0.03118859, 0.03270035, 0.03711559, 0.04107327, 0.04661225, 0.05150314, 0.06272936, 0.08324581, 0.1055035, 0.1529895, 0.2320326, 0.3110985, 0.468954, 0.9782777, 1.487606", \
                        "0.04031588, 0.04240629, 0.04437449, 0.05003866, 0.05498517, 0.06200113, 0.0682518, 0.07926214, 0.09603366, 0.1151582, 0.1575488, 0.2324067, 0.3111103, 0.4691948, 0.9784982, 1.487824", \
                        "0.04943218, 0.05201006, 0.05441296, 0.06128387, 0.06719465, 0.07550348, 0.08279865, 0.09552231, 0.1130008, 0.1295856, 0.1676768, 0.237148, 0.3120819, 0.469202, 0.9786929, 1.488083", \
                        "0.06686184, 0.07034068, 0.07360471, 0.08294771, 0.09100418, 0.1021428, 0.1117427, 0.128158, 0.1500669, 0.1689302, 0.2020641, 0.2610401, 0.3274719, 0.4727434, 0.9791621, 1.488659", \
                        "0.08158805, 0.08575764, 0.08969096, 0.1010562, 0.1109016, 0.1245892, 0.1363661, 0.156282, 0.1824235, 0.2044236, 0.2420443, 0.2954476, 0.3546719, 0.4882504, 0.9790716, 1.489045", \
                        "0.09685165, 0.1016194, 0.1061421, 0.1193643, 0.1309661, 0.1471892, 0.1612304, 0.1849152, 0.21573, 0.2413201, 0.2842353, 0.3415518, 0.3946953, 0.5165125, 0.9819175, 1.488998", \
                        "0.1110581, 0.1162971, 0.1213017, 0.1360252, 0.1490321, 0.1674417, 0.1834685, 0.2106299, 0.2458552, 0.2749404, 0.3230572, 0.3862164, 0.4402777, 0.5522192, 0.9936465, 1.48915", \
                        "0.1245848, 0.1302263, 0.1356126, 0.1515836, 0.1658239, 0.1860887, 0.2038641, 0.2341579, 0.2735849, 0.3059722, 0.3591892, 0.4280899, 0.4864529, 0.5931982, 1.012544, 1.492514", \
                        "0.137649, 0.1436177, 0.1493434, 0.1663588, 0.1816444, 0.2035386, 0.2228498, 0.2560045, 0.2993228, 0.3349448, 0.3931335, 0.4677422, 0.5302216, 0.6379343, 1.036887, 1.502257" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
