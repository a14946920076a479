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
    lu_table_template ("del_17x19_inv_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.001056375, 0.00161275, 0.00340734, 0.00520193, 0.00809615, 0.01099037, 0.01388458, 0.0167788, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
    }
    cell ("elt_inv_x4") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (13 and 41 of 288), 11 x 13 (3 and 17 of 960), 17 x 19 (0 and 0 of 2304) */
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
                cell_fall ("del_17x19_inv_4") {
                    values ( \
                        "0.006320566, 0.006661318, 0.006977256, 0.007871092, 0.00860659, 0.00963816, 0.01064545, 0.01163901, 0.01262353, 0.01576936, 0.0188796, 0.02200088, 0.02511818, 0.03515768, 0.04518869, 0.06524217, 0.09757634, 0.1299072, 0.1945666", \
                        "0.007260049, 0.007713455, 0.008134468, 0.009327085, 0.01034412, 0.01175255, 0.01297433, 0.01405486, 0.01503982, 0.01818787, 0.02131478, 0.02443206, 0.02751511, 0.03755782, 0.04758974, 0.06764508, 0.09997988, 0.1323115, 0.1969713", \
                        "0.007844664, 0.008392996, 0.008901854, 0.01034679, 0.01157952, 0.01328366, 0.01475756, 0.01607601, 0.0172807, 0.0206273, 0.02375111, 0.02686731, 0.02997886, 0.03996531, 0.04999721, 0.07005038, 0.1023858, 0.1347173, 0.199377", \
                        "0.0085026, 0.009230215, 0.009907644, 0.01183386, 0.01348196, 0.01575916, 0.0177232, 0.0194742, 0.02106781, 0.02549854, 0.02923618, 0.03252344, 0.03562605, 0.0456334, 0.05555948, 0.07561007, 0.10794, 0.1402687, 0.2049257", \
                        "0.008623537, 0.009501634, 0.0103191, 0.01264622, 0.01463956, 0.01739763, 0.01977711, 0.02189441, 0.02381979, 0.02915186, 0.03363017, 0.03757058, 0.04113408, 0.05129772, 0.06128922, 0.08118404, 0.1135031, 0.1458287, 0.2104796", \
                        "0.007829168, 0.009000182, 0.01008872, 0.01318727, 0.01584231, 0.01952006, 0.02269523, 0.02551998, 0.02808449, 0.03516728, 0.04108089, 0.0462622, 0.05093029, 0.06372949, 0.07439605, 0.09433283, 0.1263713, 0.1586721, 0.2233007", \
                        "0.006169853, 0.007591343, 0.008911998, 0.01266897, 0.01588378, 0.0203357, 0.0241774, 0.02759673, 0.030701, 0.03925968, 0.04639141, 0.05262472, 0.05822643, 0.07353483, 0.08624913, 0.1074575, 0.1396045, 0.1715618, 0.2361567", \
                        "0.0005768899, 0.002493134, 0.004272047, 0.009320139, 0.01363076, 0.01958879, 0.02472408, 0.02928932, 0.03343106, 0.04484192, 0.05432643, 0.06259339, 0.0700016, 0.09017096, 0.1068194, 0.134335, 0.1698857, 0.2019758, 0.2663258", \
                        "-0.006430766, -0.004090997, -0.001920488, 0.004231175, 0.00948088, 0.01672881, 0.02296483, 0.02850356, 0.03352764, 0.04734554, 0.05882006, 0.06880472, 0.07774677, 0.102018, 0.1219975, 0.1548986, 0.1972437, 0.2322895, 0.2964989", \
                        "-0.01553506, -0.01276868, -0.01020148, -0.002924058, 0.003283166, 0.01184893, 0.01921263, 0.02575064, 0.03167235, 0.04794988, 0.06144811, 0.07318383, 0.08368492, 0.1121306, 0.1354924, 0.1738601, 0.2230858, 0.2637058, 0.331425", \
                        "-0.02536189, -0.02221561, -0.01929358, -0.0110081, -0.003937124, 0.005817168, 0.01420798, 0.02164598, 0.02838719, 0.04689705, 0.06222419, 0.07554248, 0.08744837, 0.1196781, 0.1460983, 0.1894021, 0.2448007, 0.2904499, 0.3657773", \
                        "-0.03569438, -0.03220307, -0.02896288, -0.01975632, -0.01189816, -0.001048761, 0.00828421, 0.01656035, 0.0240547, 0.04462465, 0.06165314, 0.07643059, 0.08963313, 0.1253436, 0.1545839, 0.2024417, 0.2635399, 0.3137983, 0.3966047", \
                        "-0.04640178, -0.04259905, -0.03906314, -0.02901146, -0.02042, -0.008555962, 0.001653417, 0.01071388, 0.0189145, 0.04141365, 0.0600292, 0.07617598, 0.09060307, 0.1295674, 0.1614452, 0.2135519, 0.2799747, 0.3345477, 0.4243057", \
                        "-0.07210117, -0.06766105, -0.06352817, -0.05174523, -0.04164327, -0.02766384, -0.01561338, -0.004926552, 0.004762788, 0.0313297, 0.05330488, 0.07234259, 0.08933409, 0.135191, 0.1726293, 0.2336984, 0.3113316, 0.3749469, 0.4793069", \
                        "-0.09878296, -0.09379975, -0.08915006, -0.07585872, -0.06443133, -0.04858095, -0.03490272, -0.02274411, -0.01172713, 0.01850737, 0.04350907, 0.06517719, 0.08450334, 0.1365925, 0.1790723, 0.248244, 0.3360095, 0.4077861, 0.5253086", \
                        "-0.1261352, -0.1206735, -0.115567, -0.1009374, -0.08832806, -0.07079153, -0.05563135, -0.04214426, -0.02990972, 0.003699485, 0.03148933, 0.05557894, 0.07706588, 0.1349334, 0.1820454, 0.2587196, 0.3558499, 0.4351109, 0.5647814", \
                        "-0.1539812, -0.148094, -0.1425838, -0.126748, -0.1130566, -0.09398062, -0.07745895, -0.06274333, -0.04938466, -0.01265457, 0.01774633, 0.04409759, 0.06760296, 0.1308519, 0.1823483, 0.2660238, 0.3718951, 0.4582066, 0.599177" \
                    );
                }
                cell_rise ("del_17x19_inv_4") {
                    values ( \
                        "0.01769826, 0.01892502, 0.02013865, 0.02398091, 0.02775035, 0.03370994, 0.03956026, 0.04532713, 0.05102805, 0.06910045, 0.08686864, 0.104461, 0.1219444, 0.1779465, 0.2336685, 0.3447986, 0.5237222, 0.702518, 1.059988", \
                        "0.02047823, 0.02164684, 0.02280736, 0.02650834, 0.03015765, 0.03595771, 0.04170668, 0.0474048, 0.05306245, 0.07110058, 0.08890751, 0.1065614, 0.124108, 0.1802899, 0.2361361, 0.3474197, 0.5264692, 0.7053317, 1.06287", \
                        "0.02345532, 0.02458612, 0.02571344, 0.02932447, 0.03290246, 0.0386203, 0.04426703, 0.04990686, 0.05551799, 0.07346804, 0.09124842, 0.108909, 0.1264779, 0.1827488, 0.2386777, 0.3500775, 0.5292328, 0.7081546, 1.065757", \
                        "0.03028518, 0.03162594, 0.03273276, 0.03619877, 0.03966741, 0.04524796, 0.05081036, 0.0563525, 0.06187961, 0.07959701, 0.09727181, 0.1148799, 0.1324279, 0.1887386, 0.2447582, 0.3563244, 0.5356621, 0.7146963, 1.072426", \
                        "0.03572344, 0.03731322, 0.03880462, 0.04311846, 0.04668268, 0.05216451, 0.05765233, 0.06313556, 0.06861176, 0.08622752, 0.1037328, 0.1212759, 0.1387812, 0.1950405, 0.2510685, 0.3627099, 0.5421628, 0.7212823, 1.079117", \
                        "0.04639452, 0.04848604, 0.05044372, 0.05607718, 0.06097363, 0.06786171, 0.07387235, 0.0792535, 0.08464666, 0.1020597, 0.1194656, 0.1368629, 0.1541445, 0.2102083, 0.2661603, 0.3778018, 0.5573709, 0.7366051, 1.094613", \
                        "0.05550503, 0.05802887, 0.06038739, 0.06716627, 0.07304069, 0.08127468, 0.08847423, 0.09495464, 0.1009015, 0.1182399, 0.1355381, 0.1528535, 0.170154, 0.2258492, 0.2816909, 0.3932409, 0.5728119, 0.7520901, 1.1102", \
                        "0.07342357, 0.07675625, 0.07987573, 0.08885449, 0.09663535, 0.107517, 0.1169954, 0.1254869, 0.133249, 0.1548897, 0.1731453, 0.1903084, 0.2074911, 0.2630178, 0.3185537, 0.4295519, 0.6089749, 0.7882223, 1.1464", \
                        "0.08918514, 0.09312914, 0.09683716, 0.107557, 0.1168916, 0.1299757, 0.1413774, 0.1515938, 0.1609109, 0.1868173, 0.2086121, 0.2278066, 0.2452293, 0.3005165, 0.3559064, 0.4664257, 0.6455859, 0.824766, 1.182877", \
                        "0.1060568, 0.1105489, 0.1147876, 0.1271132, 0.1379183, 0.1531443, 0.1664525, 0.1783908, 0.1892838, 0.2195464, 0.2449342, 0.2672142, 0.2873162, 0.344014, 0.399244, 0.5098963, 0.6881841, 0.8671855, 1.22517", \
                        "0.1221307, 0.1270657, 0.1317333, 0.1453764, 0.1574017, 0.1744404, 0.1893976, 0.2028448, 0.2151423, 0.2492954, 0.2779435, 0.3030409, 0.3256425, 0.3876438, 0.4427665, 0.5531995, 0.7309504, 0.9097926, 1.267617", \
                        "0.1376957, 0.1430045, 0.1480339, 0.1627878, 0.1758567, 0.1944634, 0.2108712, 0.2256598, 0.2392057, 0.2768996, 0.3085296, 0.336229, 0.3611435, 0.4293171, 0.4864103, 0.596669, 0.7738467, 0.9525617, 1.310277", \
                        "0.1528948, 0.1585318, 0.1638776, 0.1795999, 0.1935845, 0.2135653, 0.2312567, 0.2472537, 0.2619225, 0.3028631, 0.3372664, 0.3673828, 0.3944622, 0.4684432, 0.5298172, 0.6402295, 0.818245, 0.9955887, 1.353105", \
                        "0.1869893, 0.1932581, 0.1992183, 0.2168044, 0.2325402, 0.2551821, 0.2753795, 0.2937502, 0.3106679, 0.3581679, 0.3982664, 0.4334388, 0.4650561, 0.5512762, 0.6225548, 0.7408855, 0.9185207, 1.096473, 1.452164", \
                        "0.220196, 0.2269852, 0.2334481, 0.2525724, 0.269735, 0.2945518, 0.316803, 0.337126, 0.3559184, 0.4089926, 0.4540434, 0.4936664, 0.5293108, 0.6265764, 0.7068606, 0.8392961, 1.019051, 1.196794, 1.551382", \
                        "0.2528105, 0.2600433, 0.2669422, 0.2873771, 0.3057621, 0.3324346, 0.3564271, 0.3784181, 0.3988251, 0.456731, 0.5061432, 0.5497425, 0.5890408, 0.6964, 0.7849434, 0.9307544, 1.119812, 1.297239, 1.652946", \
                        "0.2849943, 0.2926206, 0.2998907, 0.3214844, 0.3409533, 0.3692543, 0.394768, 0.4182248, 0.4400493, 0.502208, 0.5555376, 0.6027146, 0.6453346, 0.7619705, 0.8582462, 1.016603, 1.220107, 1.397922, 1.753293" \
                    );
                }
                fall_transition ("del_17x19_inv_4") {
                    values ( \
                        "0.002744221, 0.002975157, 0.003137153, 0.003662945, 0.004267858, 0.005334675, 0.006465159, 0.007640186, 0.008863661, 0.0129143, 0.01697165, 0.02102276, 0.02506806, 0.03811828, 0.051174, 0.07727853, 0.1193835, 0.1614863, 0.2456938", \
                        "0.003604191, 0.003888211, 0.004157927, 0.00494869, 0.005654261, 0.006568666, 0.007494237, 0.008492741, 0.009545451, 0.01316244, 0.01700361, 0.02101751, 0.02508657, 0.03813821, 0.05118605, 0.07729283, 0.119393, 0.1614971, 0.2457032", \
                        "0.004441371, 0.004769348, 0.005080289, 0.005988134, 0.006793601, 0.007954341, 0.008992861, 0.009855457, 0.01076385, 0.01401335, 0.01755703, 0.0212831, 0.02514789, 0.0381495, 0.0512052, 0.07730733, 0.1194061, 0.1615082, 0.2457132", \
                        "0.00623938, 0.006661053, 0.007054657, 0.008191584, 0.009190539, 0.01062007, 0.01189364, 0.01305926, 0.0141373, 0.01715069, 0.02009114, 0.02330334, 0.02671272, 0.03855337, 0.0512701, 0.0773454, 0.1194425, 0.161539, 0.2457371", \
                        "0.007880502, 0.008383431, 0.008851767, 0.01019402, 0.01136365, 0.01302376, 0.0144955, 0.01583683, 0.0170775, 0.02060313, 0.02364044, 0.02641658, 0.02942152, 0.04021873, 0.05201526, 0.07737828, 0.1194825, 0.1615687, 0.2457736", \
                        "0.01129119, 0.01195752, 0.01257591, 0.01433062, 0.01584143, 0.01795892, 0.0198163, 0.02149935, 0.0230519, 0.02744419, 0.03121888, 0.03458518, 0.03766082, 0.04673849, 0.05687141, 0.07948252, 0.1197122, 0.1616399, 0.2458391", \
                        "0.01439617, 0.01520162, 0.01594823, 0.0180549, 0.01985682, 0.02236601, 0.02455749, 0.02653092, 0.02834296, 0.03346649, 0.0378482, 0.04175173, 0.04530983, 0.05525632, 0.06415236, 0.08444834, 0.1216669, 0.1621056, 0.2459539", \
                        "0.02093987, 0.0220111, 0.02299785, 0.02578237, 0.02814646, 0.03141568, 0.03425585, 0.03679815, 0.03912309, 0.04563735, 0.05118246, 0.05610195, 0.06057977, 0.07304452, 0.08360441, 0.1016422, 0.133199, 0.1689169, 0.2469752", \
                        "0.02697204, 0.02826844, 0.02946261, 0.03281257, 0.0356496, 0.0395626, 0.04294526, 0.04596556, 0.04872087, 0.05641501, 0.06293067, 0.0687024, 0.07393718, 0.08849256, 0.1007837, 0.1215186, 0.1502292, 0.1820488, 0.2539645", \
                        "0.03353073, 0.03505056, 0.03644997, 0.04038189, 0.04370944, 0.04826918, 0.05220612, 0.05571133, 0.05890446, 0.06778785, 0.07528848, 0.08191482, 0.08791355, 0.1045707, 0.1185891, 0.1422066, 0.1734164, 0.2018327, 0.2673808", \
                        "0.03979336, 0.04150718, 0.04310069, 0.04755797, 0.05132258, 0.05648454, 0.06091152, 0.06486203, 0.06844369, 0.07839149, 0.08678218, 0.09417582, 0.1008655, 0.1193704, 0.1349477, 0.161115, 0.1956353, 0.2248028, 0.2847734", \
                        "0.04582641, 0.04772954, 0.04947979, 0.05442239, 0.05860131, 0.06431921, 0.06921067, 0.07356407, 0.07751343, 0.08845537, 0.0976427, 0.1057407, 0.1130699, 0.1332939, 0.1502698, 0.1787758, 0.2162885, 0.2479275, 0.3049533", \
                        "0.05167815, 0.05374358, 0.05565596, 0.06105706, 0.06561431, 0.07185725, 0.07719483, 0.08192179, 0.08621629, 0.09808095, 0.1080228, 0.1167827, 0.1246747, 0.1465014, 0.1647855, 0.195449, 0.2357419, 0.2696571, 0.3274649", \
                        "0.06467078, 0.06707517, 0.06930616, 0.07562586, 0.08100385, 0.08836688, 0.09463687, 0.10021, 0.1052258, 0.1190683, 0.1305923, 0.1407325, 0.149861, 0.1749724, 0.195981, 0.2311306, 0.2772224, 0.3159132, 0.3811211", \
                        "0.07714553, 0.07982938, 0.08233452, 0.08949507, 0.09559456, 0.1039536, 0.1111127, 0.1174246, 0.1231168, 0.1387781, 0.1517764, 0.1631364, 0.1733574, 0.2014508, 0.2248902, 0.264056, 0.3152869, 0.3582381, 0.4304152", \
                        "0.0892647, 0.09218984, 0.09493992, 0.1028176, 0.109581, 0.1188843, 0.1268404, 0.1338681, 0.1402016, 0.1575391, 0.1719018, 0.1844225, 0.195645, 0.2264657, 0.2521467, 0.2949415, 0.350871, 0.3977302, 0.4762308", \
                        "0.1011527, 0.104254, 0.1072048, 0.1157272, 0.1231012, 0.1332771, 0.1419904, 0.1496844, 0.1566197, 0.1755674, 0.1912077, 0.2048157, 0.2170159, 0.2503966, 0.2781099, 0.3243478, 0.3846066, 0.4350316, 0.5194495" \
                    );
                }
                receiver_capacitance1_fall ("del_17x19_inv_4") {
                    values ( \
                        "0.0127266, 0.01273527, 0.01274331, 0.01274823, 0.01277711, 0.01281782, 0.01285319, 0.01288432, 0.01291188, 0.01298179, 0.01303115, 0.01306732, 0.01309476, 0.01315021, 0.01320773, 0.01321325, 0.01323708, 0.01324889, 0.01326062", \
                        "0.01295586, 0.01296115, 0.012966, 0.01297918, 0.01298925, 0.01298399, 0.01300339, 0.01302034, 0.01303548, 0.01307564, 0.01310642, 0.01313064, 0.01317031, 0.01319237, 0.01321754, 0.0132458, 0.01326755, 0.01327865, 0.01328989", \
                        "0.01306822, 0.01307187, 0.0130752, 0.01308429, 0.01309128, 0.01309926, 0.01308229, 0.01309383, 0.01310401, 0.01313085, 0.01315187, 0.01316902, 0.01318328, 0.01321616, 0.01323701, 0.01326162, 0.01328143, 0.01329184, 0.01330257", \
                        "0.01319262, 0.01319448, 0.01319633, 0.01320143, 0.01320537, 0.01320983, 0.01321243, 0.01321388, 0.01321451, 0.0131999, 0.0132113, 0.01322069, 0.01322873, 0.01324866, 0.01326265, 0.0132808, 0.01329685, 0.0133058, 0.01331544", \
                        "0.01325283, 0.013254, 0.01325506, 0.01325814, 0.0132605, 0.01326327, 0.01326496, 0.01326586, 0.01326608, 0.01326367, 0.01324336, 0.01324958, 0.01325488, 0.01326825, 0.01327813, 0.01329186, 0.01330496, 0.0133127, 0.01332135", \
                        "0.01332509, 0.01332062, 0.01332077, 0.01332123, 0.01332189, 0.01332274, 0.01332315, 0.0133233, 0.01332313, 0.01332128, 0.01331786, 0.01331339, 0.01328723, 0.01329413, 0.01329937, 0.01330724, 0.01331575, 0.01332133, 0.01332813", \
                        "0.01335314, 0.01335294, 0.01335271, 0.01335225, 0.01335191, 0.01335162, 0.0133515, 0.01335121, 0.01335083, 0.01334891, 0.01334615, 0.0133429, 0.01333914, 0.01330839, 0.01331162, 0.01331661, 0.01332239, 0.01332649, 0.01333187", \
                        "0.01338885, 0.0133884, 0.01338796, 0.01338678, 0.01338579, 0.01338449, 0.01338345, 0.01338256, 0.0133818, 0.01337967, 0.01337742, 0.01337501, 0.01337248, 0.01336372, 0.0133541, 0.0133291, 0.01333175, 0.01333387, 0.01333706", \
                        "0.01340573, 0.01340524, 0.01340476, 0.01340342, 0.01340227, 0.01340071, 0.01339942, 0.01339827, 0.01339728, 0.01339472, 0.01339261, 0.01339058, 0.01338849, 0.01338169, 0.01337461, 0.01333616, 0.01333737, 0.01333849, 0.01334039", \
                        "0.01341685, 0.01341636, 0.01341589, 0.01341455, 0.01341337, 0.01341174, 0.01341036, 0.01340914, 0.01340807, 0.01340522, 0.01340301, 0.01340112, 0.01339932, 0.01339366, 0.01338801, 0.01337657, 0.01334252, 0.01334218, 0.01334499", \
                        "0.01342415, 0.01342369, 0.01342323, 0.01342192, 0.01342075, 0.01341906, 0.01341756, 0.01341633, 0.01341522, 0.01341592, 0.01340995, 0.01340804, 0.01340638, 0.01340141, 0.01339659, 0.01338708, 0.01335784, 0.0133449, 0.01335941", \
                        "0.01343011, 0.01342965, 0.01342922, 0.0134279, 0.01342984, 0.01342507, 0.01342359, 0.01342229, 0.01342109, 0.01341784, 0.01341525, 0.01341317, 0.01341143, 0.01340684, 0.01340261, 0.01339438, 0.0133686, 0.01335406, 0.01336955", \
                        "0.01343467, 0.01343424, 0.01343381, 0.01343255, 0.0134314, 0.01342977, 0.01342831, 0.01342701, 0.01342584, 0.01342258, 0.01341998, 0.01341783, 0.01341583, 0.013411, 0.0134071, 0.01339979, 0.01338832, 0.01336368, 0.01337686", \
                        "0.01344169, 0.01344131, 0.01344095, 0.01343983, 0.01343881, 0.01343731, 0.01343596, 0.01343472, 0.01343359, 0.01343046, 0.01342788, 0.01342568, 0.0134238, 0.0134189, 0.01341524, 0.01340852, 0.01339925, 0.01339036, 0.01338788", \
                        "0.01344607, 0.01344574, 0.01344542, 0.01344443, 0.01344351, 0.01344215, 0.01344092, 0.01344197, 0.01343872, 0.01343575, 0.01343327, 0.01343115, 0.01342929, 0.01342446, 0.01342083, 0.01341487, 0.01340655, 0.01339884, 0.01339547", \
                        "0.01344907, 0.01344877, 0.01344849, 0.0134476, 0.01344678, 0.01344554, 0.01344441, 0.01344335, 0.01344237, 0.01343957, 0.01343721, 0.01343517, 0.01343335, 0.01342864, 0.013425, 0.01341943, 0.01341198, 0.01340532, 0.01340346", \
                        "0.01345125, 0.01345099, 0.01345072, 0.01344992, 0.01344917, 0.01344804, 0.01344699, 0.01344602, 0.0134451, 0.01344247, 0.01344023, 0.01343826, 0.01343652, 0.01343191, 0.01342835, 0.01342293, 0.01341608, 0.01341, 0.01340807" \
                    );
                }
                receiver_capacitance1_rise ("del_17x19_inv_4") {
                    values ( \
                        "0.01107143, 0.01117074, 0.01126375, 0.01151975, 0.0117175, 0.01194836, 0.01210747, 0.01222146, 0.01230585, 0.01246785, 0.01253097, 0.0125858, 0.01262252, 0.01268651, 0.01274085, 0.01274646, 0.01276635, 0.01277573, 0.01278475", \
                        "0.01161322, 0.01165828, 0.01170437, 0.0118471, 0.01197195, 0.01213247, 0.01225191, 0.01234187, 0.01241102, 0.01255032, 0.01262422, 0.01266786, 0.01269049, 0.01273069, 0.01275877, 0.01278603, 0.01280454, 0.01281329, 0.01282172", \
                        "0.01200297, 0.01201738, 0.01203517, 0.01210599, 0.01217807, 0.01228352, 0.0123691, 0.01243727, 0.01249151, 0.0126062, 0.01267021, 0.01270944, 0.01273503, 0.01275377, 0.01277928, 0.01280427, 0.01282138, 0.0128295, 0.01283735", \
                        "0.01261233, 0.01258766, 0.01256991, 0.01254224, 0.0125405, 0.01255959, 0.01258727, 0.01261519, 0.01264084, 0.01270438, 0.01274531, 0.01277257, 0.01279143, 0.0128233, 0.01280619, 0.01282603, 0.01283994, 0.01284665, 0.01285318", \
                        "0.01298487, 0.0129531, 0.012921, 0.01284274, 0.01280182, 0.01276675, 0.0127566, 0.01275655, 0.01276111, 0.01278358, 0.01280415, 0.01281995, 0.01283185, 0.0128538, 0.01286298, 0.01283944, 0.01285026, 0.01285558, 0.01286083", \
                        "0.01344541, 0.01338775, 0.01334195, 0.01323769, 0.01316576, 0.01308459, 0.01302833, 0.01299082, 0.01296427, 0.01292601, 0.01291614, 0.01290666, 0.01290455, 0.01290429, 0.01290484, 0.01290349, 0.01286654, 0.01286872, 0.01287105", \
                        "0.01377343, 0.01368479, 0.01361483, 0.01346394, 0.01337263, 0.01327926, 0.01321568, 0.01316746, 0.01312954, 0.01305081, 0.0130141, 0.01298426, 0.01296889, 0.01294586, 0.01293707, 0.0129284, 0.01291887, 0.01287955, 0.01287878", \
                        "0.01437875, 0.01423949, 0.01412648, 0.01387424, 0.01371846, 0.01356291, 0.01346607, 0.01339937, 0.01334996, 0.01324768, 0.01318413, 0.01313947, 0.01310628, 0.01304402, 0.01301326, 0.01298206, 0.0129596, 0.01294653, 0.01292836", \
                        "0.01483947, 0.01467513, 0.01453722, 0.01421629, 0.01401005, 0.01379895, 0.01366556, 0.01357575, 0.01350586, 0.01337189, 0.01329609, 0.01324705, 0.01320546, 0.01312394, 0.01307766, 0.01302877, 0.01299306, 0.01297434, 0.01295245", \
                        "0.0152423, 0.0150696, 0.01491916, 0.01455136, 0.0143032, 0.01404104, 0.01387165, 0.01375324, 0.01366572, 0.01349222, 0.01339638, 0.01333409, 0.01328909, 0.01319658, 0.01314081, 0.01307687, 0.0130274, 0.01300186, 0.01297422", \
                        "0.01555191, 0.01537816, 0.01522561, 0.01483574, 0.01455996, 0.01425881, 0.01405954, 0.01391834, 0.01381306, 0.01360256, 0.013486, 0.01341116, 0.01335827, 0.01325448, 0.01319311, 0.01311937, 0.01305891, 0.01302703, 0.01299315", \
                        "0.01579431, 0.01563747, 0.01547724, 0.01507869, 0.01478617, 0.01445629, 0.01423261, 0.01407182, 0.01395085, 0.01370647, 0.01357009, 0.01348252, 0.01342107, 0.01330375, 0.0132373, 0.01315694, 0.01308804, 0.01305037, 0.01301055", \
                        "0.01591977, 0.01583398, 0.01570304, 0.0152876, 0.01498632, 0.01463605, 0.01439281, 0.01421536, 0.01408057, 0.01380532, 0.01365026, 0.01355037, 0.01348034, 0.01334824, 0.01327586, 0.01319031, 0.01311491, 0.01307252, 0.01302685", \
                        "0.01599256, 0.01598153, 0.01595747, 0.01570246, 0.01536838, 0.01499342, 0.01471995, 0.01451375, 0.0143535, 0.01401756, 0.0138238, 0.01369758, 0.01360861, 0.0134416, 0.01335329, 0.0132551, 0.01316956, 0.0131188, 0.01306162", \
                        "0.01600346, 0.01600188, 0.01599848, 0.0159406, 0.01570197, 0.01528649, 0.01499768, 0.01477337, 0.01459525, 0.01421161, 0.01398472, 0.01383502, 0.01372874, 0.01352817, 0.01342274, 0.01330942, 0.01321558, 0.01315938, 0.01309345", \
                        "0.01600762, 0.01600774, 0.01600633, 0.01599543, 0.01592282, 0.01554129, 0.0152353, 0.01500052, 0.01481037, 0.01439006, 0.01413507, 0.01396458, 0.01384256, 0.01361049, 0.01348815, 0.01335837, 0.01325534, 0.01319507, 0.01312262", \
                        "0.01601029, 0.01600992, 0.01600952, 0.01600683, 0.01598942, 0.01579233, 0.01544369, 0.0152003, 0.01500255, 0.01455468, 0.0142774, 0.01408726, 0.0139511, 0.01369256, 0.01355084, 0.01340425, 0.01329099, 0.01322681, 0.01314937" \
                    );
                }
                receiver_capacitance2_fall ("del_17x19_inv_4") {
                    values ( \
                        "0.0125932, 0.01259749, 0.01260149, 0.01261436, 0.01261857, 0.0126193, 0.01261565, 0.01260985, 0.01260317, 0.0125817, 0.01256397, 0.01255013, 0.01253928, 0.01251683, 0.01250569, 0.01249081, 0.01248092, 0.01247599, 0.01247108", \
                        "0.01292043, 0.01288106, 0.01284996, 0.01278275, 0.01274226, 0.0127052, 0.01267783, 0.01265795, 0.0126424, 0.01260741, 0.01258423, 0.01256729, 0.01255503, 0.0125273, 0.0125119, 0.01249508, 0.01248241, 0.01247601, 0.01246958", \
                        "0.01329277, 0.01320402, 0.01313468, 0.01298673, 0.0128991, 0.01281376, 0.01276554, 0.01272844, 0.01270097, 0.01264492, 0.01261253, 0.01259032, 0.01257388, 0.01254076, 0.01252213, 0.01250176, 0.01248629, 0.01247845, 0.01247053", \
                        "0.01417918, 0.01398805, 0.01383557, 0.01350485, 0.013307, 0.01311431, 0.01299704, 0.012918, 0.01286115, 0.01275447, 0.01269393, 0.01265542, 0.0126284, 0.0125772, 0.01254976, 0.01252033, 0.01249814, 0.01248688, 0.0124755", \
                        "0.01494113, 0.01469828, 0.01448739, 0.01401447, 0.01372104, 0.01342925, 0.01324968, 0.0131281, 0.01304028, 0.01287207, 0.0127859, 0.01272878, 0.01268947, 0.01261722, 0.01257988, 0.01254079, 0.01251173, 0.01249702, 0.0124821", \
                        "0.01579249, 0.01569979, 0.01558312, 0.01509766, 0.0146155, 0.0141243, 0.01382308, 0.01361423, 0.01346117, 0.01316285, 0.01300339, 0.01290446, 0.01284069, 0.01271599, 0.01265344, 0.01258988, 0.01254403, 0.01252118, 0.01249815", \
                        "0.01595856, 0.01593904, 0.01590933, 0.0157259, 0.01541294, 0.01481033, 0.01435975, 0.01407432, 0.01386626, 0.01345289, 0.01322763, 0.01308625, 0.01298942, 0.01281864, 0.01272993, 0.01264063, 0.01257713, 0.01254586, 0.0125146", \
                        "0.01600814, 0.01600776, 0.01600699, 0.0159978, 0.01596493, 0.01581627, 0.0155302, 0.0151586, 0.01479016, 0.01408336, 0.01372773, 0.01349929, 0.01334027, 0.01304938, 0.01290372, 0.01275993, 0.01265483, 0.01260359, 0.01255288", \
                        "0.01601886, 0.01601898, 0.01601908, 0.01601902, 0.01601692, 0.01599726, 0.01593088, 0.01579332, 0.0155831, 0.01472928, 0.01419534, 0.01389111, 0.01367816, 0.01328138, 0.01307904, 0.01287975, 0.01273326, 0.0126619, 0.01259151", \
                        "0.01602453, 0.01602473, 0.01602491, 0.01602543, 0.01602578, 0.01602471, 0.01601578, 0.01598677, 0.01592387, 0.01544038, 0.01478038, 0.01432313, 0.01404706, 0.0135412, 0.01327837, 0.01300993, 0.01282348, 0.01272915, 0.01263611", \
                        "0.01602733, 0.01602755, 0.01602776, 0.01602839, 0.01602895, 0.01602965, 0.01602918, 0.0160243, 0.01600916, 0.01580974, 0.01534724, 0.01481267, 0.01441383, 0.01379132, 0.01347304, 0.01314358, 0.01291323, 0.01279623, 0.0126808", \
                        "0.01602811, 0.01602836, 0.01602859, 0.01602929, 0.01602994, 0.01603084, 0.0160315, 0.01603126, 0.01602836, 0.01595671, 0.01570276, 0.01528289, 0.01483485, 0.01403192, 0.01366231, 0.01327542, 0.01300158, 0.01286279, 0.01272495", \
                        "0.0160284, 0.01602864, 0.01602888, 0.01602961, 0.01603027, 0.01603123, 0.01603207, 0.01603267, 0.01603258, 0.01600916, 0.0158852, 0.0156123, 0.01523582, 0.01426938, 0.01384598, 0.01340511, 0.01308256, 0.01292836, 0.01276915", \
                        "0.01602848, 0.0160287, 0.01602891, 0.01602959, 0.01603022, 0.01603116, 0.01603201, 0.01603279, 0.01603349, 0.01603351, 0.01601506, 0.01594199, 0.01578473, 0.01489622, 0.01425422, 0.01369439, 0.01327996, 0.0130726, 0.01286981", \
                        "0.01602839, 0.01602858, 0.01602878, 0.01602939, 0.01602996, 0.01603083, 0.01603164, 0.01603239, 0.01603308, 0.0160349, 0.01603368, 0.01601832, 0.01596895, 0.01545205, 0.01471155, 0.01397013, 0.01347202, 0.0132192, 0.01296919", \
                        "0.01602839, 0.01602858, 0.01602875, 0.0160293, 0.01602983, 0.01603063, 0.01603137, 0.01603208, 0.01603274, 0.01603461, 0.01603582, 0.01603373, 0.01602052, 0.01577226, 0.01518619, 0.0142395, 0.01365856, 0.01336273, 0.01306284", \
                        "0.01602825, 0.01602842, 0.01602858, 0.01602907, 0.01602955, 0.01603029, 0.01603099, 0.01603164, 0.01603226, 0.01603406, 0.01603555, 0.01603621, 0.01603353, 0.01592545, 0.01554177, 0.01453101, 0.01383948, 0.0135035, 0.01315931" \
                    );
                }
                receiver_capacitance2_rise ("del_17x19_inv_4") {
                    values ( \
                        "0.0171844, 0.01675718, 0.016347, 0.01542407, 0.01487538, 0.01431658, 0.01396559, 0.01372597, 0.01355278, 0.01322339, 0.01305516, 0.01295161, 0.0128823, 0.0127611, 0.01270403, 0.01264639, 0.01260787, 0.01258959, 0.01257193", \
                        "0.01761143, 0.01753002, 0.01742887, 0.01694241, 0.01625119, 0.01522977, 0.01468279, 0.01433351, 0.01407999, 0.01358958, 0.01333064, 0.01317159, 0.01306725, 0.01287601, 0.01278321, 0.01269222, 0.01262969, 0.01259987, 0.01257096", \
                        "0.01732645, 0.01730946, 0.01728683, 0.01717302, 0.01696973, 0.01638759, 0.01561486, 0.01497916, 0.01459795, 0.0139522, 0.01361159, 0.01340003, 0.01325615, 0.01300214, 0.01287572, 0.01275092, 0.01266463, 0.01262334, 0.01258322", \
                        "0.01678331, 0.01680751, 0.016825, 0.01685145, 0.01685088, 0.01681346, 0.01671432, 0.01651393, 0.01619452, 0.014887, 0.01424804, 0.0139199, 0.01369734, 0.01329489, 0.0130978, 0.01289726, 0.01275722, 0.01268981, 0.01262405", \
                        "0.01643818, 0.01646964, 0.01650149, 0.01657899, 0.01662166, 0.01665299, 0.01665886, 0.01664299, 0.01659525, 0.01606944, 0.01512737, 0.01446147, 0.01413119, 0.01358751, 0.01331609, 0.01304653, 0.01285409, 0.01276099, 0.01266987", \
                        "0.01600471, 0.01606218, 0.01610784, 0.01621162, 0.01628304, 0.0163636, 0.01641932, 0.01645624, 0.01648209, 0.01650541, 0.01641261, 0.01610667, 0.01559668, 0.01426145, 0.01381644, 0.01338326, 0.01307855, 0.01292796, 0.01277962", \
                        "0.0156884, 0.01577691, 0.01584669, 0.01599722, 0.01608817, 0.01618103, 0.01624412, 0.01629199, 0.01632957, 0.01640683, 0.01644255, 0.01643029, 0.01633368, 0.01530022, 0.01433801, 0.01371541, 0.01329646, 0.01309349, 0.01288976", \
                        "0.01509471, 0.01523384, 0.01534675, 0.01559866, 0.01575418, 0.01590935, 0.01600585, 0.01607225, 0.01612137, 0.01622284, 0.01628564, 0.01632953, 0.01636101, 0.01635043, 0.01597561, 0.01456978, 0.01378719, 0.01346136, 0.01313691", \
                        "0.0146391, 0.01480335, 0.01494115, 0.01526181, 0.01546784, 0.01567859, 0.0158117, 0.01590353, 0.01597091, 0.01610419, 0.01617939, 0.01623056, 0.01626897, 0.01634622, 0.01634477, 0.01576531, 0.01430415, 0.01382157, 0.01338019", \
                        "0.01423944, 0.01441203, 0.0145624, 0.01492995, 0.01517792, 0.01543979, 0.01560893, 0.0157271, 0.0158144, 0.01598731, 0.01608266, 0.01614447, 0.01618904, 0.01628028, 0.01633207, 0.01626965, 0.01523858, 0.01426076, 0.01365513", \
                        "0.01393179, 0.01410544, 0.01425792, 0.01464756, 0.01492316, 0.01522404, 0.01542308, 0.01556407, 0.01566916, 0.01587912, 0.01599523, 0.01606966, 0.01612217, 0.01622489, 0.01628519, 0.01633702, 0.01594602, 0.01492363, 0.01392738", \
                        "0.01369071, 0.01384809, 0.01400762, 0.01440596, 0.0146983, 0.01502795, 0.0152514, 0.01541199, 0.01553279, 0.01577668, 0.01591265, 0.01599983, 0.01606094, 0.0161773, 0.01624293, 0.01631875, 0.01623233, 0.01559961, 0.01421952", \
                        "0.01356623, 0.01365194, 0.01378281, 0.01419803, 0.01449916, 0.0148492, 0.01509223, 0.01526948, 0.01540412, 0.01567891, 0.01583358, 0.01593312, 0.01600285, 0.01613406, 0.01620565, 0.01628945, 0.01631502, 0.01601296, 0.01461418", \
                        "0.01349479, 0.01350575, 0.01352974, 0.01378458, 0.0141185, 0.01449325, 0.01476653, 0.01497258, 0.01513267, 0.01546819, 0.01566161, 0.01578754, 0.01587622, 0.01604246, 0.01613012, 0.0162272, 0.01630837, 0.01630484, 0.01565248", \
                        "0.01348473, 0.01348625, 0.01348957, 0.01354729, 0.01378576, 0.01420106, 0.0144897, 0.01471386, 0.01489184, 0.01527512, 0.01550167, 0.01565109, 0.01575713, 0.01595702, 0.01606186, 0.01617418, 0.01626656, 0.01631476, 0.01615068", \
                        "0.01348127, 0.01348175, 0.01348245, 0.01349319, 0.01356567, 0.013947, 0.01425282, 0.01448747, 0.01467749, 0.01509745, 0.01535214, 0.01552238, 0.01564417, 0.01587563, 0.01599744, 0.01612632, 0.01622812, 0.01628656, 0.01629399", \
                        "0.013479, 0.01347931, 0.01347965, 0.01348219, 0.01349946, 0.01369638, 0.01404487, 0.01428812, 0.01448576, 0.01493329, 0.01521158, 0.0154002, 0.01553627, 0.01579715, 0.01593533, 0.01608109, 0.01619325, 0.01625639, 0.01631577" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_17x19_inv_4") {
                    values ( \
                        "0.01035994, 0.01182269, 0.01328578, 0.01801211, 0.02272136, 0.03031196, 0.03790192, 0.04549232, 0.0530831, 0.0775645, 0.1020436, 0.1265236, 0.1510021, 0.2299571, 0.3089122, 0.4668189, 0.7214849, 0.976148, 1.485476", \
                        "0.01036097, 0.01182256, 0.01328441, 0.01799936, 0.02271702, 0.03033434, 0.03792868, 0.04551553, 0.05310112, 0.07758137, 0.1020611, 0.1265416, 0.1510201, 0.2299749, 0.3089301, 0.4668361, 0.7215016, 0.9761646, 1.485493", \
                        "0.01040453, 0.01182735, 0.01328622, 0.0180023, 0.02271712, 0.0303188, 0.03794975, 0.04552912, 0.05312195, 0.07760656, 0.10208, 0.1265619, 0.1510392, 0.2299922, 0.3089479, 0.4668536, 0.7215193, 0.9761821, 1.48551", \
                        "0.01293857, 0.01400204, 0.01512055, 0.01900185, 0.02316773, 0.03031861, 0.03792263, 0.04552176, 0.05312345, 0.07766578, 0.1021356, 0.1266071, 0.1510795, 0.2300338, 0.3089912, 0.4668948, 0.7215597, 0.9762208, 1.485549", \
                        "0.01637458, 0.01724526, 0.01813763, 0.02144917, 0.02514662, 0.03161165, 0.03849439, 0.04564751, 0.05312062, 0.07763394, 0.1021642, 0.1266429, 0.1511294, 0.2300779, 0.309036, 0.4669341, 0.7215997, 0.9762627, 1.485589", \
                        "0.02129847, 0.02286514, 0.02433302, 0.02859069, 0.03193496, 0.03715228, 0.04297443, 0.04922109, 0.0557543, 0.07824463, 0.1021287, 0.1266562, 0.1512581, 0.2301645, 0.3091417, 0.46703, 0.7216962, 0.9763587, 1.485683", \
                        "0.0258216, 0.02765157, 0.02936116, 0.03425822, 0.03852289, 0.0445666, 0.04952317, 0.05498087, 0.06080819, 0.08138936, 0.1036627, 0.1270273, 0.151149, 0.230338, 0.3092532, 0.4671403, 0.7218038, 0.976445, 1.485777", \
                        "0.03470148, 0.03713318, 0.03937037, 0.04572742, 0.05113959, 0.05871453, 0.06532752, 0.07137372, 0.07692031, 0.09390319, 0.1131159, 0.1338776, 0.1556595, 0.2305855, 0.309238, 0.4674441, 0.7220521, 0.9766807, 1.485992", \
                        "0.04200249, 0.04495512, 0.04769269, 0.0554144, 0.06197208, 0.07099092, 0.07878093, 0.08579383, 0.09223143, 0.1103835, 0.1272301, 0.1457717, 0.1655908, 0.235201, 0.3101552, 0.4677716, 0.7223049, 0.9768773, 1.48625", \
                        "0.04925764, 0.05270477, 0.05591967, 0.06503223, 0.07279169, 0.08343893, 0.09256591, 0.1006826, 0.1080641, 0.1287666, 0.1465322, 0.1631052, 0.1809583, 0.2452195, 0.3158649, 0.4674823, 0.7226829, 0.9771477, 1.486557", \
                        "0.05574055, 0.05958771, 0.06318754, 0.07351135, 0.08233352, 0.09448023, 0.1048744, 0.114053, 0.1224275, 0.1454721, 0.1650909, 0.1826698, 0.199059, 0.258648, 0.3252902, 0.4707537, 0.7230198, 0.9774663, 1.486838", \
                        "0.06177991, 0.06594923, 0.06985885, 0.08119016, 0.09094538, 0.1044591, 0.1160681, 0.1263202, 0.1355851, 0.1609851, 0.1823451, 0.2013356, 0.2187566, 0.2744414, 0.3375513, 0.477157, 0.7235636, 0.9778951, 1.487166", \
                        "0.06750306, 0.07194067, 0.0761173, 0.08830621, 0.09891594, 0.1136474, 0.1263481, 0.137618, 0.1477176, 0.1754824, 0.1986512, 0.218997, 0.2375187, 0.2920404, 0.3519326, 0.4860552, 0.7247355, 0.9779832, 1.487288", \
                        "0.07999882, 0.08489687, 0.08957166, 0.1032978, 0.1154702, 0.1326324, 0.1476025, 0.160911, 0.1729181, 0.205788, 0.2328714, 0.2564425, 0.2776734, 0.3366569, 0.3908246, 0.5135602, 0.7378572, 0.9799177, 1.488361", \
                        "0.09194213, 0.09716909, 0.1021806, 0.1170906, 0.1304383, 0.1495427, 0.1663712, 0.1814452, 0.195095, 0.2326182, 0.2634866, 0.2901994, 0.3139903, 0.3794332, 0.4350046, 0.5484268, 0.7595847, 0.991349, 1.489037", \
                        "0.1035638, 0.1090496, 0.1143352, 0.130136, 0.1444181, 0.1651036, 0.1834796, 0.2000665, 0.2152258, 0.2569426, 0.2913368, 0.3210582, 0.3474222, 0.4193477, 0.4793845, 0.5884063, 0.7878843, 1.00968, 1.490548", \
                        "0.1149784, 0.1206755, 0.1261564, 0.1426929, 0.157767, 0.1797416, 0.1994126, 0.2173346, 0.2337817, 0.2793579, 0.3170911, 0.3496521, 0.3785382, 0.4566196, 0.521226, 0.6317572, 0.8209191, 1.033733, 1.500173" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
