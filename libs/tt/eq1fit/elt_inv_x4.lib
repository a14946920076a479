/* elt_inv_x4_eq1fit_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x4_eq1fit_tt") {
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
    lu_table_template ("del_17x18_inv_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.001056375, 0.00161275, 0.00340734, 0.00520193, 0.00809615, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
    }
    cell ("elt_inv_x4") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (13 and 49 of 288), 13 x 13 (2 and 15 of 1152), 17 x 18 (0 and 0 of 2176) */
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
            capacitance : 0.01312446;
            fall_capacitance : 0.0131243;
            rise_capacitance : 0.01312446;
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
                cell_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.006784146, 0.007105663, 0.007412655, 0.008277257, 0.008955229, 0.009993853, 0.01100659, 0.01299158, 0.01614362, 0.01925781, 0.02238123, 0.0254991, 0.0355414, 0.04557376, 0.06562857, 0.09796349, 0.1302949, 0.1949547", \
                        "0.007808572, 0.008240432, 0.00864731, 0.009799724, 0.01079026, 0.01216976, 0.01337129, 0.01540102, 0.01855711, 0.02168866, 0.02480822, 0.027922, 0.03793927, 0.04797411, 0.06803022, 0.1003668, 0.1326985, 0.197359", \
                        "0.008466967, 0.008988673, 0.009476386, 0.01087016, 0.0120758, 0.0137447, 0.01519397, 0.01768304, 0.02099145, 0.02412105, 0.0271824, 0.03035423, 0.04034595, 0.0503793, 0.07043547, 0.1027715, 0.1351039, 0.1997646", \
                        "0.009265225, 0.009957403, 0.01060487, 0.01246301, 0.014064, 0.01629094, 0.01823344, 0.02153525, 0.02592262, 0.0296309, 0.03288998, 0.03599628, 0.0460098, 0.0560177, 0.07599301, 0.1083247, 0.1406542, 0.2053129", \
                        "0.009503695, 0.01033736, 0.01111825, 0.01336126, 0.01529835, 0.01799702, 0.02033454, 0.02432299, 0.02961959, 0.03406474, 0.03798092, 0.04152401, 0.05166951, 0.06166563, 0.08156315, 0.1138874, 0.1462136, 0.2108663", \
                        "0.008938045, 0.01004754, 0.01108537, 0.01406832, 0.01664653, 0.02024304, 0.02336241, 0.02868103, 0.03568757, 0.04158798, 0.04673914, 0.05138184, 0.06413278, 0.07476739, 0.09470867, 0.1267506, 0.1590557, 0.2236864", \
                        "0.007474006, 0.008819478, 0.01007871, 0.01368855, 0.01680857, 0.02116035, 0.02493414, 0.03136675, 0.03984332, 0.04692248, 0.05315404, 0.05872747, 0.07398299, 0.08665776, 0.1078298, 0.1399815, 0.1719431, 0.2365396", \
                        "0.002267534, 0.004080154, 0.005770778, 0.01061663, 0.01479575, 0.0206124, 0.02565354, 0.03424219, 0.04554008, 0.05495295, 0.0631673, 0.07053759, 0.09069027, 0.1072963, 0.1347636, 0.1702584, 0.2023525, 0.2667057", \
                        "-0.004412329, -0.002203901, -0.000141387, 0.005765342, 0.01084694, 0.01791878, 0.02404336, 0.03444923, 0.04813327, 0.05952661, 0.06945423, 0.07834855, 0.1025199, 0.1225299, 0.1553673, 0.1976507, 0.2326608, 0.2968752", \
                        "-0.01318872, -0.0105758, -0.008133753, -0.001151486, 0.004858283, 0.01321773, 0.02044155, 0.03272021, 0.04883416, 0.06223247, 0.07390074, 0.08434359, 0.112678, 0.1359708, 0.1743817, 0.2235338, 0.2641243, 0.3318004", \
                        "-0.02272482, -0.01975237, -0.01697275, -0.0090236, -0.00217514, 0.007341698, 0.01557389, 0.02954364, 0.0478633, 0.06309129, 0.07632714, 0.08817315, 0.1202617, 0.1466172, 0.1899465, 0.245282, 0.290899, 0.3661684", \
                        "-0.03279563, -0.02949722, -0.02641298, -0.01757909, -0.009964322, 0.0006269941, 0.009775263, 0.02531035, 0.04567313, 0.06257622, 0.07725828, 0.09039645, 0.1259826, 0.1551229, 0.2028364, 0.2640474, 0.3142629, 0.3970295", \
                        "-0.04326938, -0.0396708, -0.03630699, -0.02665585, -0.01833285, -0.00675001, 0.003262546, 0.02026001, 0.0425336, 0.06100431, 0.07706879, 0.09139875, 0.1302305, 0.1620043, 0.2139885, 0.2805205, 0.3350384, 0.4247469", \
                        "-0.06849283, -0.06428597, -0.06034434, -0.04902, -0.03921925, -0.02558014, -0.01376087, 0.006314802, 0.03261413, 0.05441464, 0.07335001, 0.09024636, 0.1359353, 0.173256, 0.2341527, 0.3116567, 0.3754615, 0.479783", \
                        "-0.09476854, -0.09003837, -0.08560137, -0.07281306, -0.06173003, -0.0462522, -0.0328281, -0.009985266, 0.01993866, 0.04474612, 0.06627948, 0.08551841, 0.1374078, 0.1797423, 0.2487654, 0.3363817, 0.408341, 0.5258098", \
                        "-0.1217666, -0.1165723, -0.111697, -0.0976091, -0.08536139, -0.0682386, -0.05335813, -0.02800164, 0.005265136, 0.03284169, 0.05677527, 0.0781346, 0.1357934, 0.1828022, 0.2592632, 0.3562455, 0.4353839, 0.5653003", \
                        "-0.1492931, -0.143695, -0.1384214, -0.1231603, -0.1098646, -0.09121514, -0.07500274, -0.04733356, -0.01095606, 0.01919346, 0.04538561, 0.06874127, 0.1317656, 0.1831047, 0.2666103, 0.3723361, 0.4584634, 0.5992336" \
                    );
                }
                cell_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01911445, 0.02035586, 0.02158395, 0.02547317, 0.02927592, 0.03528959, 0.04118445, 0.0527232, 0.07087627, 0.08869915, 0.106331, 0.123844, 0.179905, 0.235659, 0.3468229, 0.5257714, 0.7045794, 1.062061", \
                        "0.02186459, 0.02304354, 0.02421549, 0.02794781, 0.03162715, 0.03747972, 0.04325903, 0.05467527, 0.07278962, 0.09065362, 0.1083508, 0.1259321, 0.182187, 0.2380764, 0.3494071, 0.5284928, 0.7073735, 1.064931", \
                        "0.02482344, 0.02596516, 0.02710151, 0.03074037, 0.03434303, 0.04009632, 0.04579373, 0.05708369, 0.07509994, 0.09293508, 0.1106383, 0.1282434, 0.1845953, 0.2405741, 0.3520314, 0.5312324, 0.7101778, 1.067804", \
                        "0.03193061, 0.03301394, 0.03409429, 0.03758491, 0.04107421, 0.04668242, 0.05226568, 0.06337575, 0.08117396, 0.09887475, 0.1165194, 0.1341024, 0.1904985, 0.2465729, 0.3582122, 0.5376114, 0.7166796, 1.074445", \
                        "0.03758768, 0.03910507, 0.04053813, 0.04466638, 0.04807273, 0.05357807, 0.05908643, 0.07007839, 0.08773834, 0.1053343, 0.1228697, 0.1403993, 0.1967333, 0.2528241, 0.3645423, 0.5440697, 0.7232293, 1.08111", \
                        "0.04864056, 0.05063166, 0.05250556, 0.05794154, 0.06270806, 0.06945841, 0.07527949, 0.08607504, 0.1035209, 0.1209576, 0.13838, 0.1557818, 0.2118207, 0.2678216, 0.379546, 0.5591932, 0.7384833, 1.096553", \
                        "0.05808182, 0.06048232, 0.06273882, 0.06927549, 0.07498586, 0.08304579, 0.09012836, 0.1023984, 0.119679, 0.1370025, 0.1543361, 0.1716664, 0.2275134, 0.2833037, 0.3949261, 0.574573, 0.7539124, 1.112093", \
                        "0.0766094, 0.07978529, 0.08277423, 0.09143387, 0.09899744, 0.1096423, 0.1189581, 0.1350029, 0.156451, 0.1745722, 0.191754, 0.2089504, 0.2645133, 0.3200839, 0.4312252, 0.6106414, 0.7899516, 1.148207", \
                        "0.09280633, 0.09657987, 0.1001406, 0.1105022, 0.1195881, 0.1323922, 0.1436028, 0.1628808, 0.1885481, 0.2102067, 0.2293099, 0.2466752, 0.3019832, 0.3573885, 0.4683355, 0.6471912, 0.8264293, 1.184618", \
                        "0.1100545, 0.1143663, 0.1184475, 0.1303926, 0.1409247, 0.1558393, 0.1689323, 0.1914653, 0.2214527, 0.2466701, 0.2688415, 0.2888644, 0.3454535, 0.4007049, 0.5113966, 0.69006, 0.8688059, 1.226857", \
                        "0.1264299, 0.1311739, 0.1356829, 0.1489222, 0.1606648, 0.1773743, 0.1920971, 0.2175159, 0.2513642, 0.2798139, 0.3047847, 0.3272794, 0.3890899, 0.4442079, 0.5546903, 0.7331712, 0.9117175, 1.269275", \
                        "0.142244, 0.1473566, 0.1522187, 0.1665605, 0.1793394, 0.1975995, 0.2137596, 0.2417405, 0.2791089, 0.310528, 0.3380925, 0.3628865, 0.430826, 0.4878318, 0.5981439, 0.7764013, 0.9548265, 1.311895", \
                        "0.1576653, 0.1630958, 0.1682706, 0.1835661, 0.1972424, 0.2168774, 0.234309, 0.2646142, 0.3052004, 0.3393774, 0.369334, 0.3962975, 0.4700356, 0.5312996, 0.6416971, 0.8197482, 0.9980681, 1.35478", \
                        "0.1921881, 0.1982425, 0.2040103, 0.2211441, 0.2365554, 0.258832, 0.2787604, 0.3136579, 0.360771, 0.4006145, 0.4356025, 0.4670702, 0.5530307, 0.6241524, 0.7423181, 0.919959, 1.097974, 1.454434", \
                        "0.225755, 0.2323102, 0.2385755, 0.2572157, 0.2740398, 0.2984695, 0.3204342, 0.3591531, 0.411817, 0.4565859, 0.4959994, 0.5315188, 0.628466, 0.7085446, 0.8407841, 1.020458, 1.198218, 1.554323", \
                        "0.258668, 0.2656592, 0.2723539, 0.2922784, 0.3103142, 0.3365845, 0.3602873, 0.4022581, 0.4597421, 0.5088637, 0.5522439, 0.5913786, 0.6984076, 0.7867709, 0.9323225, 1.121205, 1.298657, 1.654468", \
                        "0.2911245, 0.298496, 0.3055514, 0.3266189, 0.345719, 0.3735969, 0.3988188, 0.4436557, 0.5053837, 0.5584107, 0.6053508, 0.6478213, 0.7641022, 0.8601563, 1.018231, 1.221517, 1.399343, 1.754715" \
                    );
                }
                fall_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.002894672, 0.003034122, 0.003177553, 0.003731037, 0.004353588, 0.005440081, 0.006586425, 0.009037544, 0.01309054, 0.01715141, 0.0211924, 0.02524306, 0.03829555, 0.05134676, 0.07745466, 0.1195577, 0.1616614, 0.2458686", \
                        "0.003781113, 0.004050406, 0.004306662, 0.005070716, 0.005756589, 0.006616984, 0.007561479, 0.009640806, 0.01328877, 0.01715062, 0.02119077, 0.02524324, 0.03830846, 0.05136091, 0.07746629, 0.1195697, 0.161671, 0.2458789", \
                        "0.004639992, 0.004952327, 0.005251708, 0.006128503, 0.006908258, 0.008045094, 0.009044354, 0.01082318, 0.01410438, 0.01767583, 0.02148258, 0.0252994, 0.03832446, 0.05137115, 0.07748226, 0.1195775, 0.1616841, 0.2458894", \
                        "0.006495703, 0.006893347, 0.007264509, 0.008363416, 0.009335244, 0.01073546, 0.01198306, 0.01420204, 0.01717913, 0.02014888, 0.02338777, 0.02681428, 0.03870001, 0.05137494, 0.0775253, 0.1196168, 0.1617107, 0.245915", \
                        "0.00818878, 0.008661465, 0.009108304, 0.01039737, 0.01153747, 0.01315991, 0.01460848, 0.01716828, 0.02065293, 0.02366059, 0.02645173, 0.02948919, 0.04031816, 0.05214995, 0.07756597, 0.1196567, 0.1617369, 0.2459484", \
                        "0.01170682, 0.01233388, 0.01292269, 0.01460604, 0.0160716, 0.01813451, 0.01996596, 0.02316171, 0.02753438, 0.03126367, 0.03462455, 0.03768979, 0.04678114, 0.05695494, 0.07960544, 0.1198808, 0.1618024, 0.2460064", \
                        "0.01490864, 0.01566647, 0.0163693, 0.01839087, 0.0201397, 0.02258839, 0.02474198, 0.02849444, 0.03357387, 0.03793292, 0.0417884, 0.04533929, 0.05527424, 0.06418038, 0.08453976, 0.1218034, 0.1622467, 0.2461298", \
                        "0.02163035, 0.02263961, 0.02357762, 0.0262404, 0.02852982, 0.03172858, 0.03451563, 0.03931767, 0.04577508, 0.05129426, 0.05621136, 0.06067414, 0.07306262, 0.0836254, 0.1016597, 0.1332675, 0.1690304, 0.2471363", \
                        "0.02781923, 0.02903911, 0.03017082, 0.03337967, 0.03612382, 0.03994302, 0.04327481, 0.04897951, 0.0566039, 0.06308787, 0.0688316, 0.07405626, 0.08861325, 0.1007974, 0.1215297, 0.1502572, 0.1821348, 0.2540958", \
                        "0.03453362, 0.0359626, 0.03729792, 0.04106386, 0.04428253, 0.04872875, 0.05259222, 0.05920192, 0.068013, 0.07547713, 0.08206213, 0.08806276, 0.1046506, 0.1186844, 0.1421911, 0.1733985, 0.2018494, 0.267493", \
                        "0.04094433, 0.04255588, 0.04406769, 0.04832605, 0.05198364, 0.0570231, 0.06136698, 0.06880839, 0.07865534, 0.08700813, 0.09435319, 0.1010343, 0.1195185, 0.135096, 0.161138, 0.1956453, 0.224797, 0.2848182", \
                        "0.04710524, 0.04890268, 0.0505684, 0.05529738, 0.05934636, 0.06492063, 0.06972633, 0.0779249, 0.08876102, 0.09791353, 0.1059718, 0.1132769, 0.13344, 0.1504301, 0.1789789, 0.2163083, 0.2479447, 0.305037", \
                        "0.05307469, 0.05502979, 0.05684622, 0.06201988, 0.0664385, 0.07252837, 0.07776992, 0.08665973, 0.09842308, 0.1083144, 0.117027, 0.1249234, 0.1466558, 0.1649221, 0.1956206, 0.2357156, 0.2696244, 0.3274253", \
                        "0.06632213, 0.06859493, 0.07072019, 0.07680341, 0.08200249, 0.08916777, 0.09534118, 0.1057824, 0.1194876, 0.1309653, 0.1410417, 0.1501429, 0.1751718, 0.1961834, 0.2313274, 0.2773655, 0.3159527, 0.3811096", \
                        "0.07900885, 0.08154521, 0.08395541, 0.09082308, 0.09674569, 0.1049105, 0.1119296, 0.1237794, 0.1392384, 0.152194, 0.1634803, 0.1737066, 0.2017168, 0.2251259, 0.2643087, 0.3154936, 0.3582882, 0.4304414", \
                        "0.09129338, 0.09410034, 0.09670753, 0.1043128, 0.1108469, 0.119953, 0.1277637, 0.1409337, 0.1581099, 0.1723757, 0.18484, 0.1960115, 0.2267814, 0.2524051, 0.2952326, 0.3511714, 0.3979659, 0.4762946", \
                        "0.1033346, 0.1063239, 0.1091622, 0.1173763, 0.1245343, 0.1344381, 0.1430105, 0.1573996, 0.1761995, 0.1917384, 0.2052546, 0.2174058, 0.250677, 0.2784302, 0.3246384, 0.3848928, 0.4352752, 0.5199682" \
                    );
                }
                receiver_capacitance1_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01059234, 0.01060297, 0.01061293, 0.01064043, 0.01069958, 0.01070873, 0.01074989, 0.01081882, 0.01090173, 0.01096075, 0.01100424, 0.01103737, 0.01110466, 0.01116402, 0.01118169, 0.01121097, 0.0112255, 0.01123995", \
                        "0.01085387, 0.01086043, 0.01086655, 0.01088345, 0.01089692, 0.01091335, 0.01092607, 0.01096138, 0.01100905, 0.01104589, 0.01107503, 0.01111535, 0.01114984, 0.01118053, 0.01121511, 0.01124182, 0.01125547, 0.01126931", \
                        "0.01098267, 0.01098722, 0.01099149, 0.01100335, 0.01101297, 0.01102486, 0.01103331, 0.01104398, 0.01107326, 0.01109842, 0.01111907, 0.0111363, 0.01117621, 0.01120163, 0.01123175, 0.01125607, 0.01126887, 0.01128209", \
                        "0.01112604, 0.0111316, 0.01113083, 0.01113741, 0.01114295, 0.01114966, 0.01115467, 0.01116101, 0.0111644, 0.01116806, 0.01117937, 0.01118909, 0.0112133, 0.01123037, 0.01125259, 0.01127229, 0.01128331, 0.01129518", \
                        "0.01119631, 0.01119782, 0.01119928, 0.0112034, 0.01120699, 0.01121117, 0.01121435, 0.01121855, 0.01122013, 0.0112185, 0.01121555, 0.01121989, 0.01123613, 0.01124822, 0.01126503, 0.01128112, 0.01129064, 0.01130131", \
                        "0.01127523, 0.0112756, 0.01127596, 0.01127713, 0.01127818, 0.01127964, 0.01128081, 0.01128243, 0.01128255, 0.01128128, 0.01127901, 0.01127628, 0.0112667, 0.01127312, 0.01128279, 0.01129326, 0.01130014, 0.01130852", \
                        "0.01131335, 0.01131327, 0.0113132, 0.01131319, 0.01131321, 0.01131354, 0.01131383, 0.01131459, 0.01131344, 0.01131208, 0.01131029, 0.01130815, 0.01129785, 0.01128764, 0.01129379, 0.01130093, 0.011306, 0.01131264", \
                        "0.01135547, 0.01135507, 0.01135468, 0.01135376, 0.01135293, 0.01135202, 0.01135123, 0.01134987, 0.01134803, 0.0113569, 0.01134468, 0.01134302, 0.01133594, 0.01132859, 0.01131269, 0.01131191, 0.01131459, 0.01131854", \
                        "0.01137534, 0.01137485, 0.01137439, 0.01137533, 0.01137215, 0.01137085, 0.01136971, 0.01136772, 0.01136551, 0.01136367, 0.01136204, 0.01136053, 0.01135453, 0.01134874, 0.01133699, 0.0113186, 0.01132003, 0.01132243", \
                        "0.01138854, 0.01138808, 0.01138763, 0.01138641, 0.01138528, 0.01138385, 0.01138256, 0.01138413, 0.01137774, 0.01137563, 0.0113738, 0.01137214, 0.01136683, 0.01136203, 0.011353, 0.01133713, 0.0113244, 0.01132723", \
                        "0.0113968, 0.01139639, 0.01139599, 0.01139479, 0.01139368, 0.01139221, 0.01139087, 0.01138851, 0.01138584, 0.01138361, 0.01138168, 0.01137995, 0.01137505, 0.01137083, 0.01136323, 0.01135009, 0.01133727, 0.01134014", \
                        "0.01140342, 0.011403, 0.01140259, 0.01140137, 0.01140022, 0.01139871, 0.01139731, 0.01139476, 0.01139178, 0.01138943, 0.01139225, 0.01138565, 0.01138104, 0.01137719, 0.01137055, 0.01135897, 0.01134793, 0.01134931", \
                        "0.01140863, 0.01140822, 0.01140782, 0.01140661, 0.01140546, 0.01140539, 0.01140253, 0.01139996, 0.01139701, 0.01139449, 0.01139222, 0.01139028, 0.01138568, 0.01138209, 0.01137609, 0.01136569, 0.01135591, 0.01135637", \
                        "0.01141682, 0.01141646, 0.0114161, 0.01141502, 0.01141399, 0.01141258, 0.01141125, 0.01140951, 0.0114069, 0.01140335, 0.01140112, 0.0113991, 0.0113943, 0.01139047, 0.0113843, 0.01137565, 0.0113679, 0.01136782", \
                        "0.01142192, 0.0114216, 0.01142128, 0.01142031, 0.01141938, 0.01141809, 0.01141687, 0.01141459, 0.01141179, 0.01140933, 0.01140713, 0.01140515, 0.01140043, 0.01139665, 0.01139071, 0.01138263, 0.01137587, 0.01137532", \
                        "0.0114254, 0.01142511, 0.01142482, 0.01142395, 0.0114231, 0.01142191, 0.01142078, 0.01141865, 0.011416, 0.01141365, 0.01141151, 0.01140957, 0.01140498, 0.01140129, 0.01139547, 0.01138807, 0.01138192, 0.01138078", \
                        "0.01142794, 0.01142767, 0.0114274, 0.0114266, 0.01142714, 0.01142472, 0.01142367, 0.01142167, 0.01142004, 0.01141691, 0.01141485, 0.01141296, 0.01140852, 0.01140493, 0.01139923, 0.01139225, 0.01138669, 0.01138518" \
                    );
                }
                receiver_capacitance1_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.008747522, 0.008855547, 0.008963205, 0.009250402, 0.009474077, 0.009738535, 0.009923784, 0.01015939, 0.01035784, 0.01044659, 0.01051434, 0.01056, 0.01064016, 0.01069761, 0.01071596, 0.01074128, 0.01075324, 0.01076476", \
                        "0.009333179, 0.009387263, 0.009444017, 0.00961036, 0.00975511, 0.009942176, 0.01008286, 0.01027319, 0.01044401, 0.01053721, 0.01059376, 0.01063073, 0.01068564, 0.01072132, 0.0107561, 0.01077982, 0.01079105, 0.01080189", \
                        "0.009760343, 0.009781654, 0.009806001, 0.009893617, 0.009984668, 0.01011128, 0.01021423, 0.01036297, 0.01050505, 0.01058617, 0.01060806, 0.01067101, 0.01071011, 0.01074279, 0.01077493, 0.01079701, 0.01080752, 0.01081768", \
                        "0.01043444, 0.01041442, 0.01040048, 0.01038307, 0.01038959, 0.01042043, 0.01046176, 0.01053275, 0.01061576, 0.01066961, 0.01071217, 0.01073138, 0.01077652, 0.010796, 0.01079807, 0.01081641, 0.01082526, 0.0108339", \
                        "0.01088115, 0.01083803, 0.01080305, 0.01072764, 0.01068714, 0.01065954, 0.01065441, 0.01066813, 0.01070713, 0.01073693, 0.01075957, 0.01077662, 0.0108092, 0.01082451, 0.01081285, 0.01082756, 0.01083479, 0.01084192", \
                        "0.01143102, 0.01137051, 0.01132113, 0.011204, 0.01112276, 0.01103436, 0.01097199, 0.01091028, 0.01087162, 0.01086363, 0.0108606, 0.01086075, 0.01086589, 0.01087008, 0.01087324, 0.01084555, 0.01084917, 0.01085294", \
                        "0.01183046, 0.01173596, 0.01165996, 0.01149179, 0.0113864, 0.01127667, 0.01120084, 0.01110011, 0.01101489, 0.01096798, 0.01094683, 0.01093189, 0.01091267, 0.01090574, 0.01089993, 0.01089335, 0.01086127, 0.01086146", \
                        "0.01257623, 0.01242225, 0.01229569, 0.01200755, 0.01182519, 0.01163969, 0.01152256, 0.01138054, 0.01125545, 0.01117982, 0.01112657, 0.01108943, 0.01102405, 0.0109902, 0.01095835, 0.01093602, 0.01092372, 0.01090716", \
                        "0.01315799, 0.01297044, 0.01281216, 0.01243916, 0.01219496, 0.01194106, 0.01177832, 0.01158112, 0.0114145, 0.01132034, 0.01125662, 0.01120922, 0.01111324, 0.01106494, 0.01101107, 0.01097314, 0.01095363, 0.01093193", \
                        "0.01368084, 0.01347744, 0.01330033, 0.01286519, 0.0125682, 0.01225053, 0.01204272, 0.0117872, 0.0115699, 0.01144922, 0.01137091, 0.01131452, 0.01120143, 0.01113529, 0.01106645, 0.01101184, 0.01098423, 0.01095511", \
                        "0.01408428, 0.01388102, 0.01369837, 0.01323004, 0.01289669, 0.01252943, 0.01228393, 0.01197712, 0.01171258, 0.0115651, 0.01147023, 0.01140321, 0.01127348, 0.01119866, 0.01111586, 0.01104761, 0.0110124, 0.01097577", \
                        "0.01440262, 0.01420639, 0.014025, 0.01354438, 0.01318821, 0.012783, 0.01250637, 0.01215474, 0.01184695, 0.01167397, 0.01156253, 0.01148423, 0.01133576, 0.01125325, 0.01115619, 0.01108103, 0.01103897, 0.01099506", \
                        "0.01461197, 0.01447315, 0.01430084, 0.01381626, 0.01344654, 0.01301452, 0.01271259, 0.01232203, 0.01197479, 0.0117778, 0.01165042, 0.0115609, 0.01139273, 0.01130171, 0.01119663, 0.01111226, 0.01106413, 0.01101332", \
                        "0.01475536, 0.01473257, 0.01468729, 0.01432808, 0.01394272, 0.01347717, 0.01313522, 0.01267458, 0.01224954, 0.01200281, 0.01184145, 0.01172743, 0.01151344, 0.01140058, 0.01127676, 0.01117254, 0.01111763, 0.01105269", \
                        "0.01477512, 0.01477195, 0.01476508, 0.01466417, 0.01434583, 0.01385809, 0.01349552, 0.01298749, 0.01250079, 0.01221143, 0.01201981, 0.0118834, 0.01162572, 0.01149023, 0.01134543, 0.01122874, 0.01116525, 0.0110891", \
                        "0.01478075, 0.01477996, 0.01477865, 0.01475848, 0.01464257, 0.01417877, 0.01380627, 0.01326657, 0.01273206, 0.01240639, 0.01218791, 0.01203117, 0.01173261, 0.01157494, 0.01140804, 0.01127815, 0.01120421, 0.01112287", \
                        "0.01478399, 0.01478353, 0.01478301, 0.01477845, 0.01474854, 0.01447537, 0.01407397, 0.01351753, 0.01294561, 0.01258933, 0.01234712, 0.01217192, 0.01183527, 0.01165632, 0.01146718, 0.011323, 0.01124322, 0.01114964" \
                    );
                }
                receiver_capacitance2_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01043571, 0.01045003, 0.01046282, 0.01049573, 0.01051771, 0.01053536, 0.01054304, 0.01054433, 0.01053402, 0.01052204, 0.01051163, 0.01050307, 0.01048449, 0.01047518, 0.01046208, 0.01045339, 0.01044904, 0.01044469", \
                        "0.01084153, 0.01080867, 0.01078249, 0.01072557, 0.01069156, 0.01065857, 0.01063765, 0.0106072, 0.01057629, 0.01055511, 0.01053928, 0.01052768, 0.01050098, 0.01048597, 0.01046943, 0.01045691, 0.01045058, 0.01044419", \
                        "0.01128609, 0.01120165, 0.01113429, 0.01098691, 0.01089722, 0.01080859, 0.01075408, 0.01068961, 0.010631, 0.01059652, 0.01057299, 0.01055559, 0.01052052, 0.01050079, 0.01047921, 0.01046283, 0.01045453, 0.01044615", \
                        "0.01235611, 0.01215624, 0.01199481, 0.01163684, 0.01141698, 0.01119854, 0.01106351, 0.01090523, 0.01077704, 0.01070803, 0.01066265, 0.01063086, 0.0105708, 0.0105388, 0.01050466, 0.01047913, 0.01046626, 0.01045328", \
                        "0.01328861, 0.01302625, 0.01280155, 0.0122765, 0.01194126, 0.01160192, 0.01138994, 0.01113953, 0.01093589, 0.01082804, 0.01076066, 0.01071285, 0.01062492, 0.01057954, 0.01053231, 0.01049744, 0.01047989, 0.01046217", \
                        "0.01443881, 0.01430959, 0.01415599, 0.01357369, 0.01304648, 0.01248819, 0.01212602, 0.01168446, 0.01131609, 0.01111743, 0.01099342, 0.01090847, 0.01075594, 0.01067741, 0.01059772, 0.01054044, 0.01051202, 0.01048352", \
                        "0.01469979, 0.01466816, 0.01462303, 0.01437309, 0.01398768, 0.01330379, 0.01280338, 0.01220609, 0.01169221, 0.01140956, 0.01123123, 0.01110858, 0.01088795, 0.01077811, 0.01066472, 0.01058419, 0.01054464, 0.01050522", \
                        "0.01477655, 0.01477574, 0.01477424, 0.01475898, 0.01471127, 0.01451802, 0.01417284, 0.01333056, 0.01250481, 0.01205796, 0.01176836, 0.01156596, 0.0111943, 0.01100713, 0.01082068, 0.01068637, 0.01062058, 0.01055559", \
                        "0.01479048, 0.01479057, 0.01479062, 0.01479013, 0.01478647, 0.0147583, 0.01467204, 0.01425476, 0.01328377, 0.01265778, 0.01227542, 0.01200442, 0.01149669, 0.01123649, 0.01097351, 0.01078901, 0.01069697, 0.0106062", \
                        "0.01479771, 0.0147979, 0.01479809, 0.01479856, 0.0147988, 0.01479676, 0.01478416, 0.01466856, 0.01410349, 0.01335528, 0.01282382, 0.01248052, 0.01183455, 0.0114964, 0.01114962, 0.01090403, 0.01078494, 0.01066458", \
                        "0.01480169, 0.01480189, 0.01480208, 0.01480268, 0.0148032, 0.01480372, 0.01480259, 0.0147762, 0.01453728, 0.01400608, 0.01340037, 0.01293909, 0.01215889, 0.0117497, 0.01132415, 0.01101878, 0.01087031, 0.01072298", \
                        "0.01480322, 0.01480345, 0.01480369, 0.01480439, 0.01480503, 0.01480589, 0.01480646, 0.01480179, 0.01471386, 0.0144177, 0.01393922, 0.01343142, 0.01246928, 0.01199551, 0.01149598, 0.01113334, 0.01095556, 0.01078077", \
                        "0.01480383, 0.01480407, 0.01480433, 0.01480506, 0.01480575, 0.01480671, 0.01480755, 0.01480776, 0.01477813, 0.01463156, 0.01431795, 0.01389055, 0.0127704, 0.01223346, 0.01166479, 0.01124695, 0.01104069, 0.01083772", \
                        "0.01480428, 0.01480451, 0.01480474, 0.01480544, 0.01480611, 0.01480708, 0.01480798, 0.01480953, 0.01480904, 0.01478641, 0.0147006, 0.01451978, 0.01351237, 0.01275618, 0.01204114, 0.0115046, 0.01123532, 0.010967", \
                        "0.01480437, 0.01480459, 0.01480479, 0.01480544, 0.01480606, 0.01480696, 0.01480782, 0.01480937, 0.01481123, 0.01480942, 0.01479093, 0.01473331, 0.01414582, 0.01330473, 0.01239823, 0.01175491, 0.01142662, 0.01109581", \
                        "0.01480448, 0.01480467, 0.01480486, 0.01480544, 0.01480601, 0.01480685, 0.01480766, 0.01480912, 0.0148111, 0.01481232, 0.01480959, 0.01479389, 0.01451012, 0.01384822, 0.012742, 0.01199752, 0.01161402, 0.01122358", \
                        "0.01480441, 0.01480459, 0.01480476, 0.0148053, 0.01480582, 0.0148066, 0.01480735, 0.01480873, 0.01481063, 0.01481222, 0.01481283, 0.0148095, 0.01468513, 0.01425137, 0.01309795, 0.01223231, 0.01179722, 0.01134964" \
                    );
                }
                receiver_capacitance2_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01570359, 0.01521805, 0.01480138, 0.01385276, 0.0132409, 0.01260693, 0.01220391, 0.01172437, 0.01133651, 0.01113587, 0.01101207, 0.01092891, 0.01078293, 0.0107137, 0.01064413, 0.0105974, 0.01057522, 0.01055378", \
                        "0.01656497, 0.01644874, 0.01630782, 0.0156567, 0.01482018, 0.01374279, 0.01313338, 0.01241379, 0.01181874, 0.01150165, 0.01130588, 0.01117332, 0.01093935, 0.01082402, 0.01071071, 0.01063271, 0.01059549, 0.01055939", \
                        "0.01629384, 0.01626748, 0.01623463, 0.0160746, 0.01579917, 0.01506277, 0.01417469, 0.01307748, 0.01229233, 0.01186987, 0.01160898, 0.01142603, 0.01110642, 0.01094736, 0.01079004, 0.01068111, 0.01062894, 0.01057823", \
                        "0.01569985, 0.01571943, 0.01573293, 0.01574861, 0.015738, 0.01567913, 0.01554425, 0.0148994, 0.01342712, 0.01269454, 0.01228428, 0.01200288, 0.01149155, 0.01123629, 0.01098339, 0.01080447, 0.01071827, 0.01063416", \
                        "0.01528527, 0.01532806, 0.01536272, 0.01543721, 0.01547676, 0.01550245, 0.01550109, 0.01540809, 0.01477183, 0.01370511, 0.01296479, 0.0125643, 0.01187364, 0.011526, 0.011179, 0.01093182, 0.01081216, 0.01069502", \
                        "0.01476722, 0.0148275, 0.01487666, 0.01499319, 0.01507383, 0.01516148, 0.01522309, 0.01528286, 0.0153015, 0.01518537, 0.01482769, 0.01424863, 0.01273907, 0.0121777, 0.01162, 0.01122568, 0.01103103, 0.01083925", \
                        "0.01438144, 0.01447575, 0.01455156, 0.01471924, 0.01482414, 0.01493328, 0.01500853, 0.01510802, 0.01519137, 0.01522957, 0.01521109, 0.01509596, 0.01392655, 0.01283811, 0.01205303, 0.01151135, 0.01124757, 0.01098353", \
                        "0.01364942, 0.01380325, 0.01392968, 0.01421743, 0.01439942, 0.01458447, 0.01470117, 0.01484226, 0.01496635, 0.01504095, 0.01509303, 0.01512778, 0.01511326, 0.01469107, 0.01311641, 0.01215303, 0.01173035, 0.01130832", \
                        "0.01307365, 0.01326107, 0.01341923, 0.0137919, 0.01403575, 0.01428927, 0.01445163, 0.01464802, 0.01481386, 0.01490721, 0.0149701, 0.01501666, 0.01510708, 0.01510531, 0.01445839, 0.01280848, 0.01220022, 0.01162676", \
                        "0.01255458, 0.01275787, 0.01293487, 0.01336971, 0.0136664, 0.01398374, 0.01419123, 0.01444606, 0.01466268, 0.01478268, 0.01486029, 0.01491596, 0.01502731, 0.01508834, 0.01501981, 0.01387491, 0.01275772, 0.01198603", \
                        "0.01215345, 0.0123566, 0.01253915, 0.0130072, 0.01334028, 0.01370725, 0.01395244, 0.01425864, 0.01452257, 0.01466944, 0.01476369, 0.01483009, 0.0149584, 0.01503163, 0.01509344, 0.01466082, 0.01352447, 0.01233969", \
                        "0.01183666, 0.01203279, 0.01221408, 0.01269444, 0.01305084, 0.01345528, 0.01373164, 0.01408269, 0.01438991, 0.01456234, 0.0146732, 0.01475093, 0.01489819, 0.01497948, 0.01507054, 0.01497753, 0.014278, 0.01270941", \
                        "0.01162844, 0.01176716, 0.01193937, 0.01242371, 0.01279317, 0.01322493, 0.0135266, 0.01391662, 0.01426334, 0.01445979, 0.01458663, 0.01467561, 0.01484271, 0.01493266, 0.01503506, 0.01506809, 0.01473532, 0.01317605", \
                        "0.0114867, 0.01150941, 0.01155459, 0.01191359, 0.01229873, 0.01276405, 0.01310576, 0.01356593, 0.01399053, 0.01423679, 0.01439769, 0.01451125, 0.01472433, 0.01483631, 0.0149583, 0.01505683, 0.01505613, 0.01433783", \
                        "0.01146794, 0.01147103, 0.01147782, 0.01157853, 0.01189667, 0.0123842, 0.01274655, 0.01325416, 0.01374043, 0.01402938, 0.01422059, 0.01435658, 0.01461345, 0.01474815, 0.01489136, 0.01500595, 0.01506437, 0.01488701", \
                        "0.01146311, 0.01146382, 0.01146505, 0.01148503, 0.01160076, 0.01206435, 0.01243843, 0.01297596, 0.01351007, 0.01383535, 0.01405344, 0.01420981, 0.01450764, 0.01466456, 0.01483, 0.01495832, 0.01502975, 0.0150435", \
                        "0.01146034, 0.01146071, 0.01146116, 0.01146553, 0.01149528, 0.01176826, 0.01217121, 0.0127267, 0.01329706, 0.01365298, 0.01389483, 0.01406965, 0.01440563, 0.0145839, 0.01477165, 0.01491452, 0.01499285, 0.01506526" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.01142003, 0.01288011, 0.0143436, 0.01905836, 0.02377523, 0.03136968, 0.03896122, 0.0541414, 0.07862053, 0.1031009, 0.1275804, 0.1520588, 0.2310138, 0.3099689, 0.4678757, 0.7225416, 0.9772047, 1.486533", \
                        "0.01141784, 0.01288275, 0.01434348, 0.0190596, 0.02377588, 0.03137893, 0.03898029, 0.05416335, 0.0786413, 0.1031206, 0.1275994, 0.1520769, 0.2310318, 0.3099867, 0.4678931, 0.7225585, 0.9772215, 1.48655", \
                        "0.01142099, 0.01288288, 0.01434492, 0.01905761, 0.02377383, 0.03137854, 0.03897659, 0.05418108, 0.07866115, 0.1031395, 0.1276186, 0.1520928, 0.2310503, 0.3100041, 0.4679095, 0.7225752, 0.9772387, 1.486567", \
                        "0.01353024, 0.01463793, 0.01579722, 0.01977128, 0.02399188, 0.03137532, 0.03897726, 0.05417627, 0.07869339, 0.1031769, 0.127657, 0.1521402, 0.2310946, 0.3100461, 0.4679526, 0.722615, 0.9772785, 1.486606", \
                        "0.01685507, 0.01772254, 0.01868252, 0.02210087, 0.02587676, 0.03242794, 0.03936538, 0.05417527, 0.07868822, 0.1032032, 0.1276979, 0.152195, 0.2311417, 0.3100863, 0.4679947, 0.7226576, 0.9773178, 1.486646", \
                        "0.02244188, 0.02393805, 0.0253435, 0.02948676, 0.03247671, 0.03781404, 0.04371327, 0.05658825, 0.07917404, 0.1031998, 0.1277142, 0.1522054, 0.2312539, 0.3101741, 0.4680981, 0.7227566, 0.977415, 1.486737", \
                        "0.02716202, 0.02889515, 0.03052591, 0.03524652, 0.03940569, 0.04511443, 0.05014661, 0.06154495, 0.08223779, 0.1045982, 0.1279836, 0.1522233, 0.2312561, 0.3103348, 0.4681803, 0.7228576, 0.9775124, 1.486837", \
                        "0.03650141, 0.0387858, 0.04091688, 0.04699866, 0.05225762, 0.05964481, 0.06618906, 0.07753288, 0.09460421, 0.1139272, 0.1347099, 0.1565396, 0.231582, 0.3103347, 0.4684258, 0.7230892, 0.9777134, 1.487061", \
                        "0.04422108, 0.0470087, 0.04959817, 0.0569964, 0.06333054, 0.07211805, 0.07976443, 0.09305447, 0.1110198, 0.1279241, 0.1465092, 0.1663577, 0.2361351, 0.3112275, 0.4684319, 0.7233837, 0.9779359, 1.48731", \
                        "0.05185741, 0.05511953, 0.05817871, 0.06692168, 0.0744164, 0.08478832, 0.09372691, 0.1090356, 0.1295413, 0.1471676, 0.1637783, 0.1816834, 0.2460701, 0.316817, 0.4686115, 0.7233009, 0.9781734, 1.487606", \
                        "0.058643, 0.06230638, 0.06576106, 0.07566558, 0.08421531, 0.09605161, 0.1062291, 0.1234895, 0.1463712, 0.1658477, 0.183318, 0.1996982, 0.2593639, 0.3261921, 0.4717929, 0.7234387, 0.9783944, 1.487879", \
                        "0.06491001, 0.06890253, 0.07266207, 0.08357288, 0.09306971, 0.1062496, 0.1175918, 0.1367995, 0.1619825, 0.1832179, 0.202099, 0.2194611, 0.2752041, 0.3383766, 0.4780687, 0.7234962, 0.9783555, 1.488208", \
                        "0.07082763, 0.07510072, 0.07912146, 0.09090271, 0.1012004, 0.1156065, 0.12806, 0.1491258, 0.176589, 0.1995254, 0.2198347, 0.2382828, 0.2927695, 0.3526777, 0.4869019, 0.7256248, 0.9783143, 1.488263", \
                        "0.08368379, 0.08839776, 0.09291498, 0.1062549, 0.1181002, 0.1349369, 0.1495932, 0.1745674, 0.2070605, 0.2339372, 0.2573645, 0.2785337, 0.3374775, 0.3914984, 0.5144368, 0.7388764, 0.9810074, 1.488241", \
                        "0.09584703, 0.1009243, 0.1057879, 0.1203149, 0.1333538, 0.1521111, 0.1686495, 0.1970139, 0.2341215, 0.2646966, 0.2912531, 0.3149453, 0.3803054, 0.4356966, 0.5492898, 0.760658, 0.9924631, 1.488365", \
                        "0.1076347, 0.1129909, 0.1181106, 0.1335562, 0.1475778, 0.1678991, 0.185995, 0.2173257, 0.2586598, 0.2927764, 0.3222931, 0.3486202, 0.4201258, 0.4802083, 0.5890454, 0.7887649, 1.010865, 1.491593", \
                        "0.119187, 0.124757, 0.1301117, 0.1463008, 0.161102, 0.1827211, 0.2021491, 0.236055, 0.2811876, 0.3185557, 0.3509941, 0.3797872, 0.4575217, 0.5221025, 0.6324137, 0.8217943, 1.034632, 1.50096" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
