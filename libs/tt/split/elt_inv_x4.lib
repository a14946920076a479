/* elt_inv_x4_split_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x4_split_tt") {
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
    lu_table_template ("del_18x19_inv_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624333, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.001056375, 0.00161275, 0.00340734, 0.00520193, 0.00809615, 0.01099037, 0.01388458, 0.0167788, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
    }
    cell ("elt_inv_x4") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (13 and 42 of 288), 11 x 13 (3 and 19 of 960), 18 x 19 (0 and 0 of 2448) */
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.0167788; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.000% rise, -0.000% fall */
            capacitance : 0.0147468;
            fall_capacitance : 0.01474661;
            rise_capacitance : 0.0147468;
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
                cell_fall ("del_18x19_inv_4") {
                    values ( \
                        "0.006320637, 0.006661379, 0.006977245, 0.007871211, 0.00860667, 0.009638166, 0.01064553, 0.01163902, 0.01262351, 0.01576936, 0.0188796, 0.02200088, 0.02511818, 0.03515768, 0.04518869, 0.06524217, 0.09757634, 0.1299072, 0.1945666", \
                        "0.007260197, 0.007713771, 0.008134653, 0.009327112, 0.01034417, 0.01175264, 0.01297439, 0.01405499, 0.01503984, 0.01818792, 0.02131478, 0.02443206, 0.02751511, 0.03755782, 0.04758974, 0.06764508, 0.09997988, 0.1323115, 0.1969713", \
                        "0.007845093, 0.008389479, 0.008898207, 0.01034162, 0.01157987, 0.0132842, 0.01475776, 0.01607606, 0.01728103, 0.02062746, 0.02375116, 0.0268097, 0.02997886, 0.03996531, 0.04999721, 0.07005038, 0.1023858, 0.1347173, 0.199377", \
                        "0.00849906, 0.009226489, 0.009903339, 0.01182835, 0.01347414, 0.01574852, 0.01772377, 0.01947485, 0.02106801, 0.02549855, 0.02923654, 0.03252352, 0.03562612, 0.0456334, 0.05555948, 0.07561007, 0.10794, 0.1402687, 0.2049257", \
                        "0.008618909, 0.009496832, 0.01031387, 0.01263971, 0.01463147, 0.01738766, 0.01976567, 0.02188054, 0.02382073, 0.02915216, 0.03363061, 0.03757136, 0.04113474, 0.05129803, 0.06128922, 0.08118404, 0.1135031, 0.1458287, 0.2104796", \
                        "0.007823522, 0.008994429, 0.01008234, 0.01317951, 0.01583289, 0.01950948, 0.02268324, 0.0255028, 0.02806503, 0.03513994, 0.04108258, 0.04626382, 0.05092934, 0.06373097, 0.07439668, 0.09433272, 0.1263713, 0.1586721, 0.2233007", \
                        "0.006162341, 0.007583385, 0.008903815, 0.01265842, 0.01587108, 0.02032327, 0.02416344, 0.02757912, 0.03067946, 0.03923084, 0.04635592, 0.05258129, 0.05822445, 0.07353597, 0.08624925, 0.1074576, 0.1396045, 0.1715618, 0.2361567", \
                        "0.003601208, 0.00528104, 0.006842637, 0.01127076, 0.01505842, 0.02029886, 0.02481445, 0.02883601, 0.03247846, 0.04253105, 0.0508936, 0.05818925, 0.06473178, 0.0826461, 0.09743009, 0.1219203, 0.1547142, 0.1868678, 0.2509902", \
                        "0.0005689212, 0.002484631, 0.004262944, 0.00930788, 0.01361688, 0.01957392, 0.02470809, 0.02926824, 0.03340461, 0.04480827, 0.05428937, 0.06254571, 0.06994574, 0.09016903, 0.1068222, 0.1343393, 0.1698869, 0.201977, 0.2663258", \
                        "-0.006438263, -0.00410092, -0.001929763, 0.004220509, 0.0094631, 0.01670784, 0.0229404, 0.02847811, 0.03349944, 0.04730905, 0.05878093, 0.06875874, 0.07769029, 0.1019449, 0.1220005, 0.1549001, 0.1972407, 0.2322844, 0.2964987", \
                        "-0.01554399, -0.01277725, -0.01021295, -0.002936656, 0.003266587, 0.01182699, 0.01918951, 0.02572019, 0.03164164, 0.04791286, 0.06140343, 0.07312684, 0.08362568, 0.11205, 0.1353886, 0.1738703, 0.223085, 0.2637152, 0.3314276", \
                        "-0.02537139, -0.02222517, -0.0193061, -0.01102331, -0.003953395, 0.005799848, 0.01417774, 0.02161466, 0.0283491, 0.04685218, 0.06217625, 0.07548366, 0.08738037, 0.1195843, 0.1459907, 0.1894054, 0.2448046, 0.2904675, 0.3657826", \
                        "-0.03570397, -0.03221445, -0.02897249, -0.01977439, -0.01191306, -0.0010733, 0.008252765, 0.01652607, 0.02402042, 0.04457523, 0.06159269, 0.07636389, 0.0895642, 0.125265, 0.1544626, 0.2022646, 0.2635435, 0.3138019, 0.3966272", \
                        "-0.0464117, -0.04261083, -0.03907663, -0.02902975, -0.02044277, -0.008581311, 0.001621705, 0.01067324, 0.01886921, 0.04135931, 0.05996327, 0.07610577, 0.09050953, 0.1294631, 0.1613126, 0.2133912, 0.2799957, 0.3345527, 0.4243266", \
                        "-0.07210796, -0.06767042, -0.0635413, -0.0517624, -0.0416643, -0.02768118, -0.01564974, -0.004954167, 0.004721853, 0.03128702, 0.05324295, 0.07226737, 0.08924303, 0.1350971, 0.1725004, 0.2334894, 0.3113519, 0.3749374, 0.4793186", \
                        "-0.09879125, -0.09380836, -0.08916359, -0.0758778, -0.06445268, -0.04860183, -0.03493173, -0.02278274, -0.01178057, 0.01846637, 0.04344075, 0.06509352, 0.08441684, 0.1364788, 0.1789189, 0.2480442, 0.3357695, 0.4077763, 0.5253157", \
                        "-0.126142, -0.1206853, -0.1155817, -0.1009535, -0.08835157, -0.07081701, -0.05566001, -0.04218762, -0.02995939, 0.003634509, 0.0314153, 0.05549624, 0.07695215, 0.1347936, 0.1819143, 0.258496, 0.3555967, 0.4347943, 0.5647763", \
                        "-0.1539898, -0.1481071, -0.1425963, -0.1267671, -0.1130782, -0.09401075, -0.07748333, -0.06278672, -0.04942828, -0.01271648, 0.01766967, 0.0439984, 0.06747032, 0.1307079, 0.1821665, 0.2657988, 0.3716468, 0.4578367, 0.5986902" \
                    );
                }
                cell_rise ("del_18x19_inv_4") {
                    values ( \
                        "0.01769731, 0.01892442, 0.02013866, 0.02398498, 0.02775009, 0.03370994, 0.03956026, 0.04532713, 0.05102805, 0.06910045, 0.08686864, 0.104461, 0.1219444, 0.1779465, 0.2336685, 0.3447986, 0.5237222, 0.702518, 1.059988", \
                        "0.02047712, 0.021646, 0.022807, 0.02650745, 0.03015734, 0.0359672, 0.04170798, 0.0474048, 0.05306245, 0.07110058, 0.08890751, 0.1065614, 0.124108, 0.1802899, 0.2361361, 0.3474197, 0.5264692, 0.7053317, 1.06287", \
                        "0.02345463, 0.02458525, 0.02571261, 0.02932368, 0.03290102, 0.03861825, 0.04428683, 0.04991987, 0.05552142, 0.07346804, 0.09124842, 0.108909, 0.1264779, 0.1827488, 0.2386777, 0.3500775, 0.5292328, 0.7081546, 1.065757", \
                        "0.03028302, 0.03162394, 0.03273141, 0.03619641, 0.03966465, 0.04524535, 0.05080682, 0.05635072, 0.06187754, 0.07961741, 0.09727181, 0.1148799, 0.1324279, 0.1887386, 0.2447582, 0.3563244, 0.5356621, 0.7146963, 1.072426", \
                        "0.03572174, 0.03731091, 0.03880271, 0.04311652, 0.04668119, 0.0521643, 0.05765212, 0.06313512, 0.06860867, 0.08622748, 0.1037796, 0.1212883, 0.1387812, 0.1950405, 0.2510685, 0.3627099, 0.5421628, 0.7212823, 1.079117", \
                        "0.04639214, 0.04848362, 0.05044193, 0.05607405, 0.06096957, 0.0678576, 0.07386878, 0.07924894, 0.084644, 0.1020523, 0.119465, 0.1368617, 0.1542427, 0.2102083, 0.2661603, 0.3778018, 0.5573709, 0.7366051, 1.094613", \
                        "0.05550068, 0.05802314, 0.06038328, 0.06716256, 0.07303756, 0.08127216, 0.08847023, 0.09495097, 0.1009015, 0.1182341, 0.1355344, 0.1528486, 0.1701541, 0.2259588, 0.2816909, 0.3932409, 0.5728119, 0.7520901, 1.1102", \
                        "0.06484903, 0.06780558, 0.07057219, 0.07851818, 0.08539732, 0.09502504, 0.1034152, 0.1109451, 0.117836, 0.137072, 0.1542732, 0.1715058, 0.1887522, 0.2444069, 0.3000442, 0.4113104, 0.5908082, 0.7700949, 1.128256", \
                        "0.07341897, 0.07675026, 0.07987291, 0.0888514, 0.09663002, 0.1075139, 0.116991, 0.1254851, 0.1332427, 0.1548814, 0.1731372, 0.1902978, 0.2074914, 0.2630126, 0.3185567, 0.4296265, 0.6089749, 0.7882223, 1.1464", \
                        "0.08918001, 0.09312408, 0.09683154, 0.10755, 0.1168839, 0.1299709, 0.1413764, 0.1515857, 0.1609028, 0.1868094, 0.208604, 0.2277999, 0.2452259, 0.3005122, 0.3558959, 0.4667855, 0.6455859, 0.824766, 1.182877", \
                        "0.1060483, 0.1105416, 0.1147799, 0.1271087, 0.1379098, 0.1531361, 0.1664458, 0.1783814, 0.1892793, 0.2195374, 0.2449263, 0.2672111, 0.2873095, 0.3439915, 0.3992277, 0.5098725, 0.6884815, 0.8671855, 1.22517", \
                        "0.1221242, 0.1270578, 0.1317263, 0.1453685, 0.1573932, 0.1744334, 0.1893993, 0.2028441, 0.215127, 0.2492924, 0.2779396, 0.3030303, 0.3256279, 0.3876182, 0.4427403, 0.5532039, 0.7316331, 0.9101346, 1.267617", \
                        "0.1376863, 0.1429936, 0.1480286, 0.1627821, 0.1758527, 0.1944559, 0.2108661, 0.2256499, 0.239191, 0.2768957, 0.3085313, 0.3362235, 0.3611433, 0.4292833, 0.4863841, 0.5966686, 0.7748741, 0.953267, 1.310277", \
                        "0.1528884, 0.1585205, 0.1638683, 0.1795874, 0.1935683, 0.2135551, 0.231247, 0.2472378, 0.2619074, 0.3028634, 0.3372565, 0.3673816, 0.3944473, 0.4684135, 0.5298055, 0.6402295, 0.8182488, 0.9965264, 1.353191", \
                        "0.1869792, 0.1932474, 0.1992081, 0.216793, 0.2325244, 0.2551721, 0.275368, 0.2937307, 0.3106518, 0.3581678, 0.398262, 0.4334271, 0.4650365, 0.5512781, 0.622535, 0.7408666, 0.9184734, 1.096472, 1.452873", \
                        "0.2201843, 0.2269752, 0.2334395, 0.2525573, 0.269719, 0.294539, 0.3167929, 0.337114, 0.3559057, 0.4089905, 0.4540362, 0.493647, 0.5293074, 0.6265716, 0.7068275, 0.8392695, 1.018982, 1.196725, 1.552802", \
                        "0.2527974, 0.2600364, 0.2669253, 0.2873577, 0.3057454, 0.3324187, 0.3564079, 0.3784008, 0.3988061, 0.4567206, 0.5061351, 0.549717, 0.5890169, 0.6963756, 0.7849563, 0.9307145, 1.11974, 1.297191, 1.652952", \
                        "0.2849803, 0.2926107, 0.2998755, 0.3214652, 0.3409358, 0.3692335, 0.3947494, 0.418199, 0.4400126, 0.5022017, 0.555509, 0.602687, 0.6453073, 0.7619557, 0.8582345, 1.016558, 1.220035, 1.39788, 1.753209" \
                    );
                }
                fall_transition ("del_18x19_inv_4") {
                    values ( \
                        "0.002744292, 0.002975209, 0.003136977, 0.003662975, 0.004268437, 0.005334237, 0.00646603, 0.0076399, 0.008863842, 0.0129143, 0.01697165, 0.02102276, 0.02506806, 0.03811828, 0.051174, 0.07727853, 0.1193835, 0.1614863, 0.2456938", \
                        "0.003604172, 0.003887648, 0.004157906, 0.004947207, 0.005653907, 0.006568547, 0.007494203, 0.00849239, 0.009544635, 0.0131622, 0.01700361, 0.02101751, 0.02508657, 0.03813821, 0.05118605, 0.07729283, 0.119393, 0.1614971, 0.2457032", \
                        "0.004442595, 0.004774041, 0.00508371, 0.005993344, 0.006794777, 0.007952767, 0.008992449, 0.009855355, 0.01076368, 0.01401471, 0.01755828, 0.02136711, 0.02514789, 0.0381495, 0.0512052, 0.07730733, 0.1194061, 0.1615082, 0.2457132", \
                        "0.006244696, 0.006661637, 0.00705794, 0.008195462, 0.009196178, 0.01062598, 0.01189402, 0.01305958, 0.01413491, 0.01714945, 0.02009026, 0.02330252, 0.02671037, 0.03855337, 0.0512701, 0.0773454, 0.1194425, 0.161539, 0.2457371", \
                        "0.007881884, 0.008387534, 0.008853696, 0.01020206, 0.01137161, 0.01303195, 0.01450723, 0.01585141, 0.01707879, 0.02060478, 0.02364043, 0.02641601, 0.0294222, 0.0402161, 0.05201526, 0.07737828, 0.1194825, 0.1615687, 0.2457736", \
                        "0.0112942, 0.0119632, 0.01258196, 0.01433838, 0.01584944, 0.01796513, 0.01982451, 0.02151469, 0.0230671, 0.02746302, 0.03122109, 0.03458463, 0.03766583, 0.04673608, 0.0568787, 0.07948151, 0.1197122, 0.1616399, 0.2458391", \
                        "0.01440042, 0.01520623, 0.01595217, 0.01806237, 0.01986406, 0.02237843, 0.02456993, 0.02654121, 0.02835671, 0.03348035, 0.03786391, 0.04179028, 0.04531229, 0.05525159, 0.06415046, 0.08444864, 0.1216669, 0.1621056, 0.2459539", \
                        "0.01775777, 0.01870422, 0.01957391, 0.02204128, 0.02413656, 0.02704864, 0.02958589, 0.0318576, 0.03394182, 0.03980103, 0.04480139, 0.04924989, 0.05331531, 0.06453459, 0.07411243, 0.0922863, 0.1265131, 0.1643837, 0.2460804", \
                        "0.02094472, 0.02201418, 0.02300701, 0.02579032, 0.02815115, 0.0314304, 0.03426543, 0.03681302, 0.03913998, 0.04566037, 0.05120555, 0.05612057, 0.06061466, 0.0730439, 0.08360315, 0.1016371, 0.1331829, 0.1689201, 0.2469752", \
                        "0.02698231, 0.02827325, 0.02947055, 0.03282381, 0.03566301, 0.03958033, 0.04295596, 0.04598106, 0.04874028, 0.05644202, 0.0629543, 0.06874263, 0.07399193, 0.08855505, 0.10078, 0.1215248, 0.1502142, 0.1820548, 0.253967", \
                        "0.03354124, 0.03505917, 0.03646215, 0.04039113, 0.04371296, 0.04829066, 0.05222384, 0.0557163, 0.05892635, 0.06779781, 0.07530848, 0.08195033, 0.08796578, 0.1046095, 0.1186427, 0.1421818, 0.173395, 0.2018142, 0.2673978", \
                        "0.03980367, 0.04151158, 0.04311094, 0.04756616, 0.05132436, 0.05648544, 0.06093544, 0.06487654, 0.06845221, 0.07841897, 0.08681486, 0.09420891, 0.1008956, 0.1194402, 0.135052, 0.1610972, 0.1956375, 0.2247839, 0.2847681", \
                        "0.04583135, 0.04774129, 0.04949846, 0.05443252, 0.05860593, 0.06433509, 0.06923829, 0.07359288, 0.0775488, 0.08847127, 0.09767904, 0.1057801, 0.1131099, 0.1333413, 0.1503557, 0.1789429, 0.216293, 0.2479427, 0.3049869", \
                        "0.05168887, 0.05375674, 0.05566741, 0.06107255, 0.06563104, 0.07186918, 0.07722028, 0.08194173, 0.08625305, 0.09810833, 0.1080485, 0.1168286, 0.124753, 0.1465601, 0.1648577, 0.1955617, 0.2356891, 0.2696278, 0.3274227", \
                        "0.06468678, 0.06708727, 0.06930856, 0.07564223, 0.0810263, 0.08838936, 0.09466546, 0.1002279, 0.1052448, 0.1190757, 0.1306456, 0.1407635, 0.1499192, 0.1750349, 0.1960596, 0.2312406, 0.2771915, 0.3159264, 0.3811109", \
                        "0.07716264, 0.07984335, 0.08235529, 0.08951399, 0.09560121, 0.1039836, 0.1111353, 0.1174621, 0.1231725, 0.1388036, 0.1518196, 0.1631824, 0.1734387, 0.20152, 0.2249808, 0.2642212, 0.3154654, 0.3582647, 0.4304263", \
                        "0.08927898, 0.09220215, 0.09495314, 0.1028192, 0.1096033, 0.1189067, 0.1268586, 0.133874, 0.1402467, 0.1575821, 0.1719542, 0.1844806, 0.195724, 0.2265513, 0.2522472, 0.2951219, 0.35112, 0.3979156, 0.4762801", \
                        "0.1011659, 0.1042865, 0.1072227, 0.1157643, 0.1230993, 0.1333047, 0.142011, 0.1497097, 0.1566516, 0.1756134, 0.1912434, 0.2048755, 0.2170692, 0.2504202, 0.2782337, 0.3245108, 0.3848222, 0.435207, 0.5199398" \
                    );
                }
                receiver_capacitance1_fall ("del_18x19_inv_4") {
                    values ( \
                        "0.01272412, 0.01273284, 0.01274091, 0.01276226, 0.012825, 0.01281782, 0.01285319, 0.01288432, 0.01291188, 0.01298179, 0.01303115, 0.01306732, 0.01309476, 0.01315021, 0.01320773, 0.01321325, 0.01323708, 0.01324889, 0.01326062", \
                        "0.01295431, 0.01295964, 0.01296457, 0.01297772, 0.01298764, 0.01299868, 0.01300633, 0.01302034, 0.01303548, 0.01307564, 0.01310642, 0.01313064, 0.01317031, 0.01319237, 0.01321754, 0.0132458, 0.01326755, 0.01327865, 0.01328989", \
                        "0.01306712, 0.01307076, 0.01307415, 0.01308323, 0.01309023, 0.01309823, 0.01310308, 0.01310625, 0.01310722, 0.01313085, 0.01315187, 0.01316902, 0.01318328, 0.01321616, 0.01323701, 0.01326162, 0.01328143, 0.01329184, 0.01330257", \
                        "0.01319146, 0.01319743, 0.01319521, 0.01320015, 0.01320417, 0.01320851, 0.01321137, 0.01321305, 0.01321385, 0.01321172, 0.0132113, 0.01322069, 0.01322873, 0.01324866, 0.01326265, 0.0132808, 0.01329685, 0.0133058, 0.01331544", \
                        "0.01325207, 0.01325323, 0.01325435, 0.01325739, 0.01325996, 0.0132625, 0.01326418, 0.01326519, 0.01326568, 0.01326333, 0.01325821, 0.0132521, 0.01325488, 0.01326825, 0.01327813, 0.01329186, 0.01330496, 0.0133127, 0.01332135", \
                        "0.01331992, 0.01332008, 0.01332025, 0.0133208, 0.01332128, 0.01332188, 0.01332224, 0.01332242, 0.0133224, 0.01332027, 0.01331701, 0.0133129, 0.01330845, 0.01329413, 0.01329937, 0.01330724, 0.01331575, 0.01332133, 0.01332813", \
                        "0.01335249, 0.01335226, 0.01335206, 0.01335166, 0.01335129, 0.01335111, 0.01335091, 0.01335069, 0.01335083, 0.01334816, 0.01334546, 0.01334244, 0.01333913, 0.01332514, 0.01331162, 0.01331661, 0.01332239, 0.01332649, 0.01333187", \
                        "0.01337807, 0.01337404, 0.01337366, 0.01337278, 0.01337198, 0.01337117, 0.01337044, 0.01336975, 0.0133691, 0.01336667, 0.01336421, 0.01336167, 0.01335904, 0.01335327, 0.01333657, 0.0133239, 0.01332776, 0.01333069, 0.01333482", \
                        "0.01338838, 0.01338791, 0.01338745, 0.01338635, 0.01338534, 0.0133842, 0.01338319, 0.01338225, 0.01338138, 0.01337887, 0.01338918, 0.01337426, 0.013372, 0.01336285, 0.01335355, 0.01333397, 0.01333175, 0.01333387, 0.01333706", \
                        "0.01340521, 0.01340468, 0.01340417, 0.01340552, 0.01340173, 0.01340032, 0.01339906, 0.0133979, 0.01339681, 0.01339428, 0.0133921, 0.01339013, 0.01338827, 0.01338095, 0.01337386, 0.0133596, 0.01333737, 0.01333849, 0.01334039", \
                        "0.01341641, 0.01341593, 0.01341545, 0.01341417, 0.01341299, 0.0134115, 0.01341015, 0.0134089, 0.01341237, 0.01340502, 0.01340272, 0.01340068, 0.0133988, 0.01339265, 0.01338699, 0.01337624, 0.0133574, 0.01334218, 0.01334499", \
                        "0.01342374, 0.01342327, 0.01342284, 0.01342157, 0.01342039, 0.01341883, 0.01341741, 0.0134161, 0.01341487, 0.01341211, 0.01340978, 0.01340772, 0.01340585, 0.0134004, 0.01339559, 0.01338676, 0.0133713, 0.01335618, 0.01335941", \
                        "0.01342969, 0.01342925, 0.0134288, 0.01342754, 0.01342634, 0.01342478, 0.01342333, 0.01342197, 0.0134207, 0.01341764, 0.01341498, 0.01341859, 0.01341098, 0.01340601, 0.01340174, 0.01339421, 0.01338077, 0.01336784, 0.01336955", \
                        "0.01343422, 0.0134338, 0.01343339, 0.01343214, 0.01343097, 0.01343117, 0.01342797, 0.01342697, 0.01342534, 0.01342234, 0.01341976, 0.01341755, 0.0134154, 0.01341034, 0.01340645, 0.01339979, 0.01338786, 0.01337651, 0.01337727", \
                        "0.01344132, 0.01344096, 0.01344059, 0.0134395, 0.01343846, 0.01343704, 0.01343571, 0.01343445, 0.01343408, 0.01343154, 0.01342781, 0.01342556, 0.01342354, 0.01341856, 0.01341462, 0.01340807, 0.01339824, 0.01338937, 0.01338965", \
                        "0.01344573, 0.01344541, 0.01344509, 0.01344412, 0.01344318, 0.01344189, 0.01344067, 0.0134395, 0.01343838, 0.01343563, 0.0134332, 0.013431, 0.013429, 0.01342427, 0.01342045, 0.01341422, 0.01340546, 0.01339784, 0.01339765", \
                        "0.01344874, 0.01344845, 0.01344816, 0.01344728, 0.01344643, 0.01344525, 0.01344412, 0.01344304, 0.01344199, 0.0134394, 0.01343707, 0.01343495, 0.013433, 0.01342847, 0.01342478, 0.01341884, 0.01341098, 0.01340428, 0.01340344", \
                        "0.01345093, 0.01345066, 0.01345039, 0.01344959, 0.0134504, 0.01344771, 0.01344666, 0.01344565, 0.01344467, 0.01344326, 0.01344, 0.01343796, 0.01343608, 0.01343173, 0.01342816, 0.01342241, 0.01341515, 0.01340915, 0.0134081" \
                    );
                }
                receiver_capacitance1_rise ("del_18x19_inv_4") {
                    values ( \
                        "0.01107158, 0.01117081, 0.01126379, 0.01151982, 0.01171761, 0.01194843, 0.01210752, 0.01222148, 0.01230588, 0.01246785, 0.01253097, 0.0125858, 0.01262252, 0.01268651, 0.01274085, 0.01274646, 0.01276635, 0.01277573, 0.01278475", \
                        "0.01161335, 0.01165855, 0.0117073, 0.0118472, 0.01197203, 0.01213254, 0.01225201, 0.01234197, 0.01241106, 0.01255033, 0.01262422, 0.01266786, 0.01269049, 0.01273069, 0.01275877, 0.01278603, 0.01280454, 0.01281329, 0.01282172", \
                        "0.01200323, 0.01201492, 0.01203275, 0.01210198, 0.01217825, 0.01228368, 0.01236919, 0.0124373, 0.01249159, 0.01260627, 0.01267277, 0.01267386, 0.01273503, 0.01275377, 0.01277928, 0.01280427, 0.01282138, 0.0128295, 0.01283735", \
                        "0.01261058, 0.01258594, 0.01256802, 0.01254002, 0.01253765, 0.01255596, 0.01258736, 0.01261532, 0.01264096, 0.01270445, 0.01274542, 0.01277265, 0.01279147, 0.0128233, 0.01280619, 0.01282603, 0.01283994, 0.01284665, 0.01285318", \
                        "0.01298344, 0.01295328, 0.01291894, 0.01284072, 0.01279703, 0.012764, 0.01275333, 0.01275805, 0.01276122, 0.0127837, 0.01280421, 0.01282005, 0.01283681, 0.01285385, 0.01286298, 0.01283944, 0.01285026, 0.01285558, 0.01286083", \
                        "0.01344413, 0.01338643, 0.01334043, 0.01323622, 0.0131638, 0.01308017, 0.01302584, 0.01299155, 0.01296158, 0.01292157, 0.01291223, 0.01290675, 0.01290468, 0.01290437, 0.01290494, 0.01290346, 0.01286654, 0.01286872, 0.01287105", \
                        "0.01377214, 0.01368343, 0.01361346, 0.01346232, 0.01337107, 0.01327743, 0.01321427, 0.01316507, 0.01312759, 0.01304732, 0.01300498, 0.01297886, 0.01296905, 0.01294561, 0.01293709, 0.01292846, 0.01291887, 0.01287955, 0.01287878", \
                        "0.01409649, 0.01397881, 0.01388475, 0.01367879, 0.01355363, 0.01342953, 0.0133516, 0.01329688, 0.01325458, 0.0131614, 0.01310436, 0.01306504, 0.01303832, 0.01299732, 0.01297668, 0.01295622, 0.01294044, 0.01292977, 0.01288648", \
                        "0.01437761, 0.01423837, 0.01412531, 0.01387303, 0.01371709, 0.0135615, 0.01346442, 0.01339747, 0.0133478, 0.01324522, 0.01318137, 0.01313619, 0.01310247, 0.01304419, 0.01301304, 0.01298199, 0.01295967, 0.01294658, 0.01292836", \
                        "0.01483832, 0.01467398, 0.01453607, 0.0142151, 0.01400872, 0.01379759, 0.01366407, 0.0135718, 0.01350396, 0.01336973, 0.01329357, 0.01324134, 0.01320221, 0.01311957, 0.01307786, 0.01302892, 0.01299325, 0.01297438, 0.01295247", \
                        "0.01524124, 0.01506856, 0.01491809, 0.01455028, 0.01430203, 0.01403985, 0.01387037, 0.01375182, 0.01366412, 0.0134905, 0.01339432, 0.01333174, 0.01328633, 0.01319319, 0.01313639, 0.01307697, 0.01302751, 0.01300197, 0.01297428", \
                        "0.01555075, 0.01537712, 0.01522456, 0.01483469, 0.01455883, 0.01425768, 0.01405834, 0.01391702, 0.01381161, 0.01360099, 0.0134842, 0.01340907, 0.01335586, 0.01325149, 0.01318928, 0.01311947, 0.01305899, 0.01302707, 0.01299322", \
                        "0.01579299, 0.01563548, 0.0154761, 0.01507762, 0.01478565, 0.01445517, 0.01423143, 0.01407055, 0.01394944, 0.01370497, 0.01356839, 0.01348055, 0.01341878, 0.01330104, 0.013234, 0.01315228, 0.0130881, 0.01305056, 0.01301061", \
                        "0.0159188, 0.01583261, 0.01570149, 0.01528649, 0.01498514, 0.01463491, 0.01439162, 0.01421408, 0.01407917, 0.01380386, 0.01364861, 0.01354848, 0.01347815, 0.01334572, 0.01327286, 0.01318611, 0.01311506, 0.01307262, 0.01302696", \
                        "0.01599214, 0.01598098, 0.0159567, 0.0157009, 0.01536729, 0.01499239, 0.01471889, 0.01451261, 0.01435227, 0.01401633, 0.01382242, 0.01369599, 0.01360679, 0.01343955, 0.01335084, 0.01325165, 0.01316967, 0.01311892, 0.01306174", \
                        "0.01600313, 0.0160015, 0.01599805, 0.01593966, 0.0157003, 0.01528548, 0.01499666, 0.01477228, 0.01459408, 0.01421045, 0.01398345, 0.01383359, 0.01372709, 0.01352633, 0.01342058, 0.01330641, 0.01321165, 0.01315951, 0.01309356", \
                        "0.01600732, 0.01600675, 0.01600595, 0.01599492, 0.01592156, 0.01554006, 0.01523646, 0.01499943, 0.0148092, 0.01438893, 0.01413385, 0.0139632, 0.01384099, 0.01360876, 0.01348612, 0.01335555, 0.01325195, 0.01319081, 0.01312275", \
                        "0.01601, 0.0160096, 0.01600917, 0.0160064, 0.01598875, 0.01579045, 0.01544465, 0.01519917, 0.01500278, 0.01455354, 0.01427488, 0.01408589, 0.01394943, 0.01368784, 0.0135489, 0.01340158, 0.01328788, 0.0132231, 0.0131441" \
                    );
                }
                receiver_capacitance2_fall ("del_18x19_inv_4") {
                    values ( \
                        "0.01259362, 0.01259789, 0.01260187, 0.01261258, 0.01261884, 0.0126193, 0.01261565, 0.01260985, 0.01260317, 0.0125817, 0.01256397, 0.01255013, 0.01253928, 0.01251683, 0.01250569, 0.01249081, 0.01248092, 0.01247599, 0.01247108", \
                        "0.01292067, 0.01288135, 0.01285023, 0.01278301, 0.01274266, 0.01270312, 0.01267797, 0.01265795, 0.0126424, 0.01260741, 0.01258423, 0.01256729, 0.01255503, 0.0125273, 0.0125119, 0.01249508, 0.01248241, 0.01247601, 0.01246958", \
                        "0.01329295, 0.01320421, 0.01313483, 0.01298692, 0.01289927, 0.01281395, 0.01276193, 0.01272641, 0.01270109, 0.01264492, 0.01261253, 0.01259032, 0.01257388, 0.01254076, 0.01252213, 0.01250176, 0.01248629, 0.01247845, 0.01247053", \
                        "0.01417924, 0.01398815, 0.01383571, 0.01350504, 0.01330721, 0.01311451, 0.01299722, 0.0129181, 0.01286134, 0.01275245, 0.01269393, 0.01265542, 0.0126284, 0.0125772, 0.01254976, 0.01252033, 0.01249814, 0.01248688, 0.0124755", \
                        "0.01494099, 0.01469822, 0.01448738, 0.01401455, 0.01372112, 0.01342937, 0.01324984, 0.01312823, 0.01304036, 0.01287203, 0.01278366, 0.01272875, 0.01268947, 0.01261722, 0.01257988, 0.01254079, 0.01251173, 0.01249702, 0.0124821", \
                        "0.01579241, 0.01569969, 0.01558299, 0.01509756, 0.01461543, 0.0141244, 0.0138232, 0.01361437, 0.01346129, 0.01316303, 0.01300357, 0.01290453, 0.01283693, 0.01271599, 0.01265344, 0.01258988, 0.01254403, 0.01252118, 0.01249815", \
                        "0.0159586, 0.01593904, 0.0159093, 0.01572578, 0.01541277, 0.01481027, 0.01435975, 0.0140744, 0.01386626, 0.01345302, 0.01322775, 0.01308632, 0.01298942, 0.01281588, 0.01272993, 0.01264063, 0.01257713, 0.01254586, 0.0125146", \
                        "0.01599617, 0.01599336, 0.01598839, 0.01594477, 0.01583316, 0.01548505, 0.01502089, 0.01460166, 0.01430879, 0.01377568, 0.01348181, 0.01329501, 0.01316601, 0.0129323, 0.01281666, 0.01270009, 0.01261583, 0.01257462, 0.01253368", \
                        "0.0160082, 0.01600783, 0.01600706, 0.01599785, 0.01596494, 0.01581621, 0.01553012, 0.01515852, 0.01479011, 0.01408346, 0.01372786, 0.01349941, 0.01334036, 0.01304958, 0.0129038, 0.01275938, 0.01265483, 0.01260359, 0.01255288", \
                        "0.01601894, 0.01601906, 0.01601917, 0.01601909, 0.01601699, 0.01599728, 0.01593085, 0.01579324, 0.01558297, 0.0147292, 0.01419542, 0.01389118, 0.01367819, 0.01328153, 0.01307918, 0.01287548, 0.01273326, 0.0126619, 0.01259151", \
                        "0.0160246, 0.0160248, 0.01602498, 0.01602549, 0.01602582, 0.01602474, 0.0160158, 0.01598677, 0.01592383, 0.01544031, 0.01478038, 0.01432315, 0.01404711, 0.01354137, 0.01327854, 0.01300996, 0.01282065, 0.01272915, 0.01263611", \
                        "0.01602739, 0.01602762, 0.01602782, 0.01602845, 0.016029, 0.01602967, 0.01602914, 0.01602431, 0.01600919, 0.0158097, 0.01534718, 0.0148126, 0.01441385, 0.01379145, 0.01347322, 0.01314365, 0.0129081, 0.01279403, 0.0126808", \
                        "0.01602817, 0.01602842, 0.01602866, 0.01602936, 0.01603, 0.01603088, 0.01603152, 0.0160313, 0.01602839, 0.0159567, 0.01570281, 0.01528288, 0.01483479, 0.01403202, 0.01366244, 0.01327546, 0.01299567, 0.01285895, 0.01272495", \
                        "0.01602848, 0.01602872, 0.01602895, 0.01602968, 0.01603034, 0.01603128, 0.01603211, 0.01603272, 0.01603264, 0.01600916, 0.01588516, 0.01561221, 0.0152357, 0.01426935, 0.01384607, 0.01340511, 0.01308264, 0.01292394, 0.01276839", \
                        "0.01602854, 0.01602876, 0.01602898, 0.01602964, 0.01603028, 0.01603119, 0.01603205, 0.01603283, 0.01603353, 0.01603352, 0.01601506, 0.01594196, 0.01578465, 0.01489618, 0.01425426, 0.01369442, 0.01328014, 0.01307283, 0.01286678", \
                        "0.01602845, 0.01602864, 0.01602883, 0.01602944, 0.01603002, 0.01603087, 0.01603167, 0.01603242, 0.01603313, 0.01603491, 0.01603369, 0.01601833, 0.01596894, 0.01545199, 0.01471151, 0.0139702, 0.0134722, 0.01321937, 0.01296512", \
                        "0.01602845, 0.01602863, 0.0160288, 0.01602936, 0.01602988, 0.01603066, 0.01603141, 0.01603212, 0.01603279, 0.01603463, 0.01603584, 0.01603375, 0.01602054, 0.01577223, 0.01518614, 0.01423953, 0.01365869, 0.01336299, 0.01306286", \
                        "0.01602831, 0.01602847, 0.01602863, 0.01602913, 0.01602961, 0.01603034, 0.01603103, 0.01603169, 0.01603232, 0.01603409, 0.01603558, 0.01603625, 0.01603357, 0.01592543, 0.01554171, 0.014531, 0.01383962, 0.01350365, 0.01315925" \
                    );
                }
                receiver_capacitance2_rise ("del_18x19_inv_4") {
                    values ( \
                        "0.0171845, 0.01675724, 0.01634703, 0.01542408, 0.01487538, 0.01431658, 0.01396559, 0.01372598, 0.01355278, 0.01322339, 0.01305516, 0.01295161, 0.0128823, 0.0127611, 0.01270403, 0.01264639, 0.01260787, 0.01258959, 0.01257193", \
                        "0.01761147, 0.01753012, 0.01742893, 0.01694248, 0.01625125, 0.01522979, 0.01468279, 0.01433351, 0.01407998, 0.01358958, 0.01333064, 0.01317159, 0.01306725, 0.01287601, 0.01278321, 0.01269222, 0.01262969, 0.01259987, 0.01257096", \
                        "0.01732649, 0.01730915, 0.01728646, 0.0171722, 0.01696982, 0.01638769, 0.01561495, 0.01497914, 0.01459794, 0.0139522, 0.01361158, 0.01340312, 0.01325615, 0.01300214, 0.01287572, 0.01275092, 0.01266463, 0.01262334, 0.01258322", \
                        "0.01678332, 0.01680751, 0.01682497, 0.01685134, 0.01685071, 0.01681298, 0.01671434, 0.01651399, 0.01619459, 0.01488698, 0.01424803, 0.01391989, 0.01369733, 0.01329489, 0.0130978, 0.01289726, 0.01275722, 0.01268981, 0.01262405", \
                        "0.01643804, 0.01646784, 0.01650181, 0.01657901, 0.01662163, 0.01665291, 0.0166587, 0.0166426, 0.01659527, 0.01606951, 0.01512749, 0.01446151, 0.0141312, 0.01358752, 0.01331609, 0.01304653, 0.01285409, 0.01276099, 0.01266987", \
                        "0.01600478, 0.01606221, 0.01610796, 0.01621148, 0.01628318, 0.01636596, 0.0164194, 0.01645712, 0.01648159, 0.01650516, 0.01641263, 0.01610673, 0.01559672, 0.01426143, 0.01381643, 0.01338327, 0.01307855, 0.01292796, 0.01277962", \
                        "0.01568856, 0.01577705, 0.01584681, 0.01599737, 0.01608805, 0.01618098, 0.01624343, 0.0162919, 0.01632866, 0.01640692, 0.01644177, 0.0164301, 0.01633369, 0.01530065, 0.01433815, 0.01371537, 0.01329646, 0.01309349, 0.01288976", \
                        "0.01537168, 0.01548916, 0.01558302, 0.01578849, 0.01591315, 0.01603667, 0.016114, 0.01616812, 0.01620981, 0.01630159, 0.01635708, 0.01639277, 0.01640597, 0.01613433, 0.01526417, 0.0140927, 0.01354457, 0.01327803, 0.01301602", \
                        "0.01509503, 0.0152341, 0.01534699, 0.01559882, 0.0157543, 0.01590937, 0.01600593, 0.01607234, 0.01612146, 0.01622287, 0.01628552, 0.01632936, 0.01636074, 0.01635044, 0.01597595, 0.01456971, 0.01378719, 0.01346135, 0.01313691", \
                        "0.01463954, 0.01480374, 0.0149415, 0.01526206, 0.01546803, 0.01567871, 0.01581177, 0.01590357, 0.01597094, 0.01610423, 0.01617942, 0.01623068, 0.0162688, 0.01634603, 0.01634471, 0.01576532, 0.01430404, 0.01382156, 0.01338018", \
                        "0.01423994, 0.01441248, 0.01456282, 0.01493026, 0.01517816, 0.01543996, 0.01560903, 0.01572718, 0.01581445, 0.01598729, 0.01608265, 0.01614441, 0.01618899, 0.01628008, 0.01633194, 0.01626973, 0.01523865, 0.01426062, 0.01365514", \
                        "0.01393246, 0.01410597, 0.0142584, 0.01464793, 0.01492348, 0.01522427, 0.01542325, 0.0155642, 0.01566923, 0.01587916, 0.01599521, 0.0160696, 0.01612206, 0.0162248, 0.01628519, 0.01633702, 0.01594612, 0.01492358, 0.01392739", \
                        "0.01369157, 0.01384896, 0.01400823, 0.0144064, 0.01469869, 0.01502822, 0.01525161, 0.01541216, 0.01553292, 0.01577673, 0.01591265, 0.01599981, 0.01606091, 0.01617722, 0.01624283, 0.01631855, 0.01623238, 0.01559966, 0.01421951", \
                        "0.01356677, 0.01365284, 0.01378385, 0.01419856, 0.01449961, 0.01484953, 0.01509249, 0.01526971, 0.0154043, 0.01567898, 0.01583362, 0.0159331, 0.0160028, 0.01613397, 0.01620557, 0.01628933, 0.01631502, 0.01601305, 0.01461429", \
                        "0.01349488, 0.01350594, 0.01353012, 0.01378565, 0.01411902, 0.01449364, 0.01476687, 0.01497285, 0.01513292, 0.01546833, 0.01566169, 0.01578757, 0.01587622, 0.0160424, 0.01613007, 0.0162271, 0.01630836, 0.01630487, 0.01565255", \
                        "0.01348477, 0.0134863, 0.01348965, 0.01354782, 0.01378695, 0.01420151, 0.01449009, 0.0147142, 0.01489215, 0.01527529, 0.0155018, 0.01565117, 0.01575717, 0.01595698, 0.0160618, 0.01617409, 0.01626645, 0.01631476, 0.01615072", \
                        "0.01348131, 0.01348179, 0.0134825, 0.01349331, 0.01356645, 0.01394772, 0.01425327, 0.01448788, 0.01467787, 0.01509768, 0.0153523, 0.0155225, 0.01564425, 0.01587563, 0.01599739, 0.01612623, 0.01622798, 0.01628644, 0.01629401", \
                        "0.01347904, 0.01347935, 0.0134797, 0.01348225, 0.0134997, 0.01369777, 0.01404551, 0.0142886, 0.0144862, 0.01493358, 0.01521179, 0.01540035, 0.01553639, 0.01579717, 0.01593531, 0.016081, 0.01619315, 0.01625625, 0.01631541" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_18x19_inv_4") {
                    values ( \
                        "0.01036011, 0.01182461, 0.01328733, 0.01800362, 0.02271933, 0.03031196, 0.03790192, 0.04549232, 0.0530831, 0.0775645, 0.1020436, 0.1265236, 0.1510021, 0.2299571, 0.3089122, 0.4668189, 0.7214849, 0.976148, 1.485476", \
                        "0.01036186, 0.01182363, 0.01328717, 0.01799958, 0.0227187, 0.03032178, 0.03792261, 0.04551553, 0.05310112, 0.07758137, 0.1020611, 0.1265416, 0.1510201, 0.2299749, 0.3089301, 0.4668361, 0.7215016, 0.9761646, 1.485493", \
                        "0.01040768, 0.01182672, 0.01328688, 0.01800134, 0.02271819, 0.03032138, 0.03792427, 0.0455159, 0.05312535, 0.07760656, 0.10208, 0.1265619, 0.1510392, 0.2299922, 0.3089479, 0.4668536, 0.7215193, 0.9761821, 1.48551", \
                        "0.0129431, 0.01400527, 0.01512474, 0.01900716, 0.02317206, 0.03032095, 0.0379238, 0.04552029, 0.05311454, 0.07763731, 0.1021356, 0.1266071, 0.1510795, 0.2300338, 0.3089912, 0.4668948, 0.7215597, 0.9762208, 1.485549", \
                        "0.01638163, 0.01724176, 0.01814535, 0.02145136, 0.02514374, 0.03161545, 0.0384957, 0.0456437, 0.05312302, 0.07763591, 0.1021449, 0.1266569, 0.1511294, 0.2300779, 0.309036, 0.4669341, 0.7215997, 0.9762627, 1.485589", \
                        "0.02130482, 0.0228709, 0.02432836, 0.02858686, 0.03193494, 0.03714965, 0.04297692, 0.04922205, 0.05575949, 0.07824454, 0.1021466, 0.1266448, 0.1511661, 0.2301645, 0.3091417, 0.46703, 0.7216962, 0.9763587, 1.485683", \
                        "0.02581915, 0.02766059, 0.02935847, 0.03425976, 0.03852559, 0.04456935, 0.04952213, 0.05498083, 0.06080819, 0.08138394, 0.1036429, 0.1270119, 0.1511496, 0.2302194, 0.3092532, 0.4671403, 0.7218038, 0.976445, 1.485777", \
                        "0.03050016, 0.03263253, 0.03462055, 0.0402581, 0.04510213, 0.05192339, 0.0579716, 0.0631729, 0.06832899, 0.08695707, 0.1076332, 0.1296127, 0.1524875, 0.2302089, 0.3092507, 0.4672891, 0.7219156, 0.9765516, 1.485892", \
                        "0.03470929, 0.03712115, 0.0393812, 0.0457261, 0.05115133, 0.05870273, 0.06534879, 0.07137124, 0.07692113, 0.09390299, 0.1131362, 0.1338715, 0.1556641, 0.2305667, 0.3092901, 0.4673434, 0.7220521, 0.9766807, 1.485992", \
                        "0.04200583, 0.04496276, 0.04770092, 0.05543311, 0.06196998, 0.07100373, 0.07878492, 0.08580209, 0.09222558, 0.1103779, 0.1272305, 0.1457697, 0.1655984, 0.2352422, 0.3102205, 0.4673564, 0.7223049, 0.9768773, 1.48625", \
                        "0.04926037, 0.05271574, 0.0559163, 0.06504081, 0.07277924, 0.08343784, 0.09257192, 0.1006891, 0.1080596, 0.1287656, 0.1465547, 0.1630929, 0.1809898, 0.2452053, 0.3158605, 0.4676265, 0.7222874, 0.9771477, 1.486557", \
                        "0.05574504, 0.05959826, 0.06320996, 0.0735084, 0.08233869, 0.09449189, 0.1048575, 0.1140597, 0.1224269, 0.145514, 0.1651078, 0.1826545, 0.1990888, 0.2586324, 0.3253171, 0.4708209, 0.7223707, 0.9773207, 1.486838", \
                        "0.06179046, 0.0659512, 0.06987141, 0.08118781, 0.0909689, 0.1044818, 0.1160676, 0.1263259, 0.1355796, 0.1610377, 0.1823831, 0.201326, 0.2187673, 0.2745033, 0.3375535, 0.4770879, 0.7224977, 0.9772675, 1.487166", \
                        "0.0675099, 0.07195543, 0.07613174, 0.08831704, 0.09892948, 0.1136579, 0.1263772, 0.1375826, 0.1477424, 0.1755016, 0.1986217, 0.2190047, 0.2375716, 0.2921402, 0.3519568, 0.4860552, 0.7246338, 0.977215, 1.487235", \
                        "0.08002644, 0.08491198, 0.08958405, 0.1033212, 0.1154806, 0.1326358, 0.1476068, 0.1609063, 0.172925, 0.2057589, 0.2328395, 0.2563946, 0.2776789, 0.3367576, 0.3908806, 0.5136786, 0.7379041, 0.9799646, 1.487147", \
                        "0.09195347, 0.09719759, 0.1022049, 0.1170864, 0.1304558, 0.1495524, 0.1663751, 0.1814534, 0.195148, 0.2326371, 0.2635034, 0.2901688, 0.3140347, 0.379546, 0.4350326, 0.5485724, 0.7597931, 0.9914824, 1.487328", \
                        "0.103554, 0.1090666, 0.1143465, 0.1301354, 0.144451, 0.1650956, 0.1834559, 0.2000719, 0.2152298, 0.2569899, 0.2913598, 0.321098, 0.3475219, 0.4193176, 0.4794479, 0.5883542, 0.7879843, 1.009983, 1.490536", \
                        "0.1149898, 0.1206913, 0.1261522, 0.1426993, 0.157775, 0.1797394, 0.1994385, 0.2173473, 0.2337793, 0.2793574, 0.3170905, 0.349606, 0.3785622, 0.4566544, 0.521334, 0.631715, 0.8210285, 1.033829, 1.500039" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
