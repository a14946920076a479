/* elt_inv_x4_magic_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x4_magic_tt") {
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
    lu_table_template ("del_18x18_inv_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624333, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.001056375, 0.00161275, 0.00340734, 0.00520193, 0.00809615, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
    }
    cell ("elt_inv_x4") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (13 and 48 of 288), 13 x 13 (4 and 15 of 1152), 18 x 18 (0 and 0 of 2312) */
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
            capacitance : 0.01368123;
            fall_capacitance : 0.01368114;
            rise_capacitance : 0.01368123;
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
                cell_fall ("del_18x18_inv_4") {
                    values ( \
                        "0.006658139, 0.006965228, 0.007259433, 0.008089548, 0.008756091, 0.009730751, 0.01068147, 0.01254531, 0.01550425, 0.01842567, 0.02135715, 0.02428452, 0.03370992, 0.04312653, 0.06194972, 0.09229892, 0.1226446, 0.1833331", \
                        "0.007644077, 0.008057177, 0.008447284, 0.009554258, 0.01050783, 0.01183834, 0.01299867, 0.01495338, 0.01791476, 0.02085381, 0.02378192, 0.02670416, 0.0361028, 0.04552065, 0.06434495, 0.09469513, 0.1250413, 0.1857303", \
                        "0.00826822, 0.008767563, 0.009235301, 0.01057421, 0.01173583, 0.01334612, 0.01474637, 0.01715376, 0.02034692, 0.02328265, 0.02614927, 0.0291315, 0.03850325, 0.04792013, 0.06674374, 0.09709318, 0.1274395, 0.1881286", \
                        "0.008995818, 0.009658769, 0.01027969, 0.01206614, 0.01360917, 0.01576972, 0.01763799, 0.02083202, 0.02508094, 0.02867447, 0.0318508, 0.03476407, 0.04415865, 0.05354856, 0.07228633, 0.1026303, 0.1329746, 0.1936612", \
                        "0.009170198, 0.009968503, 0.01071784, 0.01287521, 0.01474248, 0.01734872, 0.01960925, 0.02348629, 0.02860338, 0.03291158, 0.03670987, 0.04014388, 0.04980908, 0.05918583, 0.07784383, 0.1081775, 0.1385174, 0.1991994", \
                        "0.008469611, 0.00953294, 0.01052884, 0.01339872, 0.01588549, 0.0193605, 0.0223786, 0.02752962, 0.03434957, 0.04004783, 0.04504348, 0.04954822, 0.06192197, 0.07224126, 0.09096846, 0.1210067, 0.1513263, 0.211987", \
                        "0.006880214, 0.00816973, 0.009379404, 0.0128533, 0.01586361, 0.02006999, 0.02372238, 0.02995478, 0.03817489, 0.04504384, 0.05109242, 0.05650271, 0.07130898, 0.08361442, 0.1040637, 0.1342239, 0.1644446, 0.2248043", \
                        "0.004383199, 0.005907417, 0.007333301, 0.01143375, 0.01497977, 0.01992983, 0.02423131, 0.03156346, 0.04122511, 0.0492842, 0.05633013, 0.06270337, 0.07998386, 0.0943009, 0.1180188, 0.1493008, 0.1794664, 0.2396071", \
                        "0.001399725, 0.003138644, 0.004763643, 0.00943184, 0.01346758, 0.01909352, 0.02397589, 0.03230184, 0.04326376, 0.05240148, 0.06037694, 0.06753458, 0.08710703, 0.1032344, 0.1299019, 0.1643549, 0.1945436, 0.2549178", \
                        "-0.005545506, -0.003425129, -0.0014413, 0.004253891, 0.009164351, 0.0160095, 0.02194374, 0.03203797, 0.04532109, 0.05638638, 0.06602852, 0.07466718, 0.09814515, 0.1175904, 0.1494933, 0.1905511, 0.2245384, 0.2850237", \
                        "-0.01462436, -0.01211322, -0.0097631, -0.003026556, 0.002785965, 0.01088185, 0.01788742, 0.02980659, 0.0454548, 0.05847167, 0.06980757, 0.07995643, 0.1074882, 0.1301258, 0.1674413, 0.2151928, 0.2546056, 0.3198799", \
                        "-0.02446083, -0.02160325, -0.01892658, -0.01125056, -0.004624898, 0.004599041, 0.01258942, 0.02615095, 0.04395169, 0.05874954, 0.07161371, 0.08312869, 0.1143191, 0.1399339, 0.1820438, 0.2358193, 0.2801185, 0.3532144", \
                        "-0.03483353, -0.0316581, -0.02868559, -0.02015295, -0.01278286, -0.002514578, 0.006372788, 0.02146329, 0.04125259, 0.05768448, 0.07196255, 0.08473696, 0.1193347, 0.1476587, 0.1940284, 0.2535349, 0.3023192, 0.3826884", \
                        "-0.04560774, -0.04214432, -0.03890049, -0.02957462, -0.0215123, -0.0102786, -0.0005544084, 0.01596739, 0.03762444, 0.05558875, 0.07120887, 0.08514763, 0.1229064, 0.1537997, 0.2043281, 0.2689966, 0.3219742, 0.4091234", \
                        "-0.07152467, -0.06747086, -0.06367149, -0.05271736, -0.04322291, -0.02997633, -0.01849198, 0.001042187, 0.02663391, 0.04785019, 0.06626677, 0.0827093, 0.1271673, 0.1634635, 0.2226745, 0.2982826, 0.3600532, 0.461434", \
                        "-0.09849789, -0.09393578, -0.08965524, -0.07727579, -0.06653083, -0.05149646, -0.03843627, -0.01621806, 0.0129334, 0.03708159, 0.05804639, 0.07677689, 0.1272732, 0.1684694, 0.2356045, 0.3207931, 0.3907913, 0.5049459", \
                        "-0.1261922, -0.1211905, -0.1164759, -0.1028437, -0.0909637, -0.07431778, -0.05983168, -0.03514855, -0.002750486, 0.02411907, 0.04744339, 0.06824379, 0.1243719, 0.1701275, 0.2445196, 0.3388407, 0.4157754, 0.542118", \
                        "-0.1544275, -0.1490208, -0.1439288, -0.1291427, -0.11624, -0.09812241, -0.08232866, -0.05537816, -0.01994373, 0.009457283, 0.03497164, 0.05773437, 0.1191184, 0.1690986, 0.2503613, 0.3532095, 0.4369565, 0.573785" \
                    );
                }
                cell_rise ("del_18x18_inv_4") {
                    values ( \
                        "0.01961472, 0.02085672, 0.02208605, 0.02598048, 0.02979185, 0.03581947, 0.04173132, 0.05330645, 0.07151636, 0.08938741, 0.1070577, 0.1246018, 0.1807301, 0.2365235, 0.3477308, 0.5267123, 0.705537, 1.063036", \
                        "0.02235045, 0.02353084, 0.02470341, 0.02844007, 0.03212424, 0.03798486, 0.04377362, 0.05521074, 0.07336158, 0.0912631, 0.1089951, 0.1266068, 0.182936, 0.2388739, 0.3502633, 0.5293964, 0.7083021, 1.065885", \
                        "0.0253026, 0.02644531, 0.02758267, 0.03122546, 0.03483151, 0.04058982, 0.04629767, 0.05759832, 0.07563944, 0.09350346, 0.1112348, 0.1288655, 0.1852877, 0.2413188, 0.3528433, 0.5321025, 0.7110795, 1.068739", \
                        "0.03240436, 0.0334846, 0.03456711, 0.03806336, 0.04155545, 0.04716841, 0.05275859, 0.06387752, 0.08168713, 0.09940076, 0.1170637, 0.1346604, 0.1911112, 0.247234, 0.3589446, 0.5384153, 0.7175265, 1.07534", \
                        "0.03824564, 0.03973401, 0.04114262, 0.04514465, 0.04855273, 0.05406298, 0.05957284, 0.07057194, 0.08824426, 0.1058485, 0.123396, 0.1409347, 0.1973044, 0.2534331, 0.3652174, 0.5448212, 0.7240292, 1.081969", \
                        "0.04948104, 0.05143078, 0.05327003, 0.05862268, 0.06333019, 0.07001976, 0.07577005, 0.08657079, 0.1040185, 0.1214639, 0.1388873, 0.1562937, 0.212354, 0.2683778, 0.3801465, 0.5598597, 0.7392025, 1.097342", \
                        "0.05909008, 0.06143853, 0.06365131, 0.07008182, 0.07572149, 0.08370046, 0.09072869, 0.1029003, 0.1201792, 0.1375088, 0.154843, 0.1721788, 0.2280329, 0.2838401, 0.395492, 0.5751886, 0.7545767, 1.112829", \
                        "0.06894741, 0.07170052, 0.07429293, 0.08182778, 0.0884244, 0.09774106, 0.1059256, 0.1200775, 0.1390176, 0.1562255, 0.1734747, 0.1907445, 0.2464473, 0.3021363, 0.4134816, 0.5931059, 0.7724853, 1.130788", \
                        "0.07795991, 0.08106591, 0.08399484, 0.09251038, 0.09997207, 0.1105029, 0.1197372, 0.1356768, 0.1570334, 0.1750942, 0.1922731, 0.2094729, 0.2650341, 0.3206106, 0.4317646, 0.6112041, 0.790547, 1.14886", \
                        "0.09445975, 0.09815254, 0.1016403, 0.1118273, 0.1207844, 0.1334495, 0.1445583, 0.1636985, 0.1892464, 0.2108246, 0.2298783, 0.2472108, 0.3025148, 0.3579257, 0.4688732, 0.6477449, 0.8269959, 1.185226", \
                        "0.1120361, 0.1162545, 0.1202541, 0.1319958, 0.1423791, 0.157124, 0.1700869, 0.192457, 0.2222866, 0.2474031, 0.2695026, 0.2894758, 0.3460074, 0.4012535, 0.5119458, 0.6906127, 0.8693656, 1.22744", \
                        "0.1287287, 0.1333696, 0.1377865, 0.150798, 0.1623681, 0.1788795, 0.1934596, 0.2186716, 0.2523386, 0.2806636, 0.3055553, 0.327985, 0.3896673, 0.4447781, 0.5552482, 0.7337278, 0.912278, 1.269852", \
                        "0.1448591, 0.1498571, 0.1546197, 0.1687099, 0.1812904, 0.1993326, 0.215324, 0.2430842, 0.2802272, 0.3114999, 0.3389615, 0.363685, 0.4314824, 0.4884203, 0.5987211, 0.7769739, 0.9553954, 1.31247", \
                        "0.1605941, 0.1659005, 0.1709669, 0.1859842, 0.1994578, 0.218837, 0.2360866, 0.2661273, 0.3064597, 0.3404711, 0.3703182, 0.3972037, 0.4707651, 0.5319323, 0.6422959, 0.8203317, 0.9986489, 1.355356", \
                        "0.195836, 0.2017482, 0.207393, 0.2242019, 0.2393705, 0.2613407, 0.281033, 0.3156057, 0.36239, 0.402019, 0.4368562, 0.4682189, 0.5539449, 0.6249364, 0.74297, 0.9205902, 1.098587, 1.455038", \
                        "0.2301221, 0.2365222, 0.2426489, 0.2609207, 0.2774685, 0.3015515, 0.3232426, 0.3615643, 0.413834, 0.4583346, 0.4975586, 0.532927, 0.6295892, 0.7094987, 0.8415452, 1.021142, 1.198879, 1.554954", \
                        "0.2637687, 0.2705831, 0.2771226, 0.296644, 0.3143702, 0.3402335, 0.3636272, 0.4051679, 0.462174, 0.5109728, 0.5541306, 0.5930885, 0.6997632, 0.7879041, 0.9332277, 1.121945, 1.299361, 1.655143", \
                        "0.2969468, 0.304131, 0.3110254, 0.3316529, 0.3504082, 0.3778459, 0.4027234, 0.4470497, 0.5082328, 0.5608823, 0.6075696, 0.6498365, 0.7656986, 0.8614938, 1.019279, 1.222335, 1.400103, 1.755436" \
                    );
                }
                fall_transition ("del_18x18_inv_4") {
                    values ( \
                        "0.002863731, 0.003023721, 0.003153462, 0.003657138, 0.004230696, 0.005233281, 0.00629481, 0.008555248, 0.01235605, 0.01616474, 0.01996487, 0.02376413, 0.03601497, 0.0482677, 0.07277272, 0.1122922, 0.1518111, 0.2308497", \
                        "0.003742862, 0.003999414, 0.004243506, 0.004975606, 0.005634868, 0.006473625, 0.007337853, 0.009252867, 0.01262724, 0.01621244, 0.01996367, 0.0237639, 0.03603421, 0.04828273, 0.07278551, 0.1123042, 0.1518216, 0.2308595", \
                        "0.004593182, 0.004891885, 0.005177198, 0.006017656, 0.006765234, 0.007859502, 0.008845291, 0.01050071, 0.01351841, 0.01681496, 0.0203537, 0.02387976, 0.03605714, 0.04829733, 0.07280091, 0.1123124, 0.1518331, 0.2308696", \
                        "0.006432712, 0.00681134, 0.007167066, 0.008219342, 0.009155099, 0.01049156, 0.01170379, 0.01384017, 0.01673995, 0.01945169, 0.02242262, 0.02557982, 0.03657624, 0.04833299, 0.07284401, 0.1123515, 0.1518629, 0.2308925", \
                        "0.008110887, 0.008562869, 0.0089883, 0.01022095, 0.0113178, 0.01287742, 0.01428007, 0.01673336, 0.02011822, 0.02304292, 0.02564099, 0.02841161, 0.03838365, 0.0493222, 0.07290823, 0.1123956, 0.1518812, 0.2309226", \
                        "0.01160271, 0.01220172, 0.01276086, 0.01437476, 0.01577967, 0.01777223, 0.01953806, 0.02262856, 0.02682085, 0.03045767, 0.03370884, 0.03666774, 0.04521677, 0.05452524, 0.07541882, 0.1127894, 0.1519865, 0.2310006", \
                        "0.0147887, 0.01550956, 0.01618184, 0.0181113, 0.01978915, 0.02214976, 0.02423035, 0.02784555, 0.03275161, 0.03698418, 0.04072359, 0.04416047, 0.05377, 0.06210316, 0.08076354, 0.1151563, 0.1524528, 0.2311216", \
                        "0.01822094, 0.01906707, 0.01985681, 0.02211276, 0.02406057, 0.02679547, 0.02919599, 0.03335034, 0.03896901, 0.04378123, 0.0480779, 0.05193497, 0.06284276, 0.07208105, 0.08896087, 0.1204683, 0.1554905, 0.2313679", \
                        "0.02148436, 0.02244594, 0.02333765, 0.02588496, 0.02807605, 0.03115287, 0.03384037, 0.03848201, 0.04473118, 0.05006633, 0.0548153, 0.05913412, 0.07116109, 0.08136904, 0.09865486, 0.1275901, 0.1604923, 0.2327952", \
                        "0.02765789, 0.0288205, 0.02989756, 0.03296412, 0.03559508, 0.03926838, 0.0424673, 0.04796908, 0.05533744, 0.06161274, 0.06717485, 0.07225376, 0.08634678, 0.09816595, 0.1182166, 0.1453745, 0.1745131, 0.2407886", \
                        "0.03436265, 0.03572016, 0.03699455, 0.04059092, 0.04367682, 0.04795686, 0.05167594, 0.0580516, 0.0665639, 0.0737809, 0.08015783, 0.08595309, 0.1020758, 0.1156548, 0.1384445, 0.1686487, 0.1951385, 0.2552511", \
                        "0.04076692, 0.04230053, 0.04374193, 0.04781358, 0.05131897, 0.05616161, 0.06034801, 0.06751667, 0.0770361, 0.08508543, 0.09220595, 0.09869444, 0.1165594, 0.1316609, 0.1569486, 0.1903222, 0.2185987, 0.2736001", \
                        "0.04692056, 0.04863212, 0.05022318, 0.05474487, 0.0586292, 0.06398217, 0.06861582, 0.07650705, 0.08698143, 0.09581544, 0.1036232, 0.1106791, 0.1302375, 0.1466967, 0.1743336, 0.2105043, 0.2411364, 0.2947468", \
                        "0.05289154, 0.0547489, 0.05648398, 0.06143093, 0.06567472, 0.07152765, 0.07657127, 0.08515426, 0.09650724, 0.1060707, 0.1144638, 0.1220964, 0.1431868, 0.1609021, 0.1906733, 0.2295481, 0.2623773, 0.3178998", \
                        "0.06612272, 0.06828987, 0.07032908, 0.07614988, 0.0811409, 0.0880371, 0.09398383, 0.1040552, 0.1172842, 0.1283704, 0.1381101, 0.1469058, 0.1711346, 0.1914975, 0.2255873, 0.2700984, 0.3075941, 0.3706321", \
                        "0.078795, 0.08123395, 0.08353067, 0.09010153, 0.09580403, 0.103666, 0.1104331, 0.1218634, 0.1367927, 0.1492995, 0.1601907, 0.1700809, 0.1972017, 0.2198938, 0.2578532, 0.3075339, 0.3488761, 0.4188543", \
                        "0.09109548, 0.09376804, 0.09627628, 0.1035602, 0.109851, 0.1186097, 0.1261431, 0.1388528, 0.1554449, 0.1692232, 0.1812707, 0.1920742, 0.2218407, 0.246588, 0.2881624, 0.3423198, 0.3878567, 0.4635986", \
                        "0.1031184, 0.1059483, 0.108683, 0.1165544, 0.1234514, 0.1330168, 0.141279, 0.1551691, 0.1733378, 0.1883563, 0.2014001, 0.2131956, 0.2453832, 0.2722249, 0.3169757, 0.375379, 0.4242779, 0.5061883" \
                    );
                }
                receiver_capacitance1_fall ("del_18x18_inv_4") {
                    values ( \
                        "0.01110124, 0.01111156, 0.01112126, 0.01114802, 0.01120802, 0.01121551, 0.01125681, 0.01132668, 0.01141215, 0.01147402, 0.01152016, 0.01155559, 0.01162833, 0.01169214, 0.01171277, 0.01174515, 0.01176129, 0.01177736", \
                        "0.01137533, 0.01138169, 0.01138764, 0.01140412, 0.01141731, 0.01143337, 0.01144578, 0.01148127, 0.01152966, 0.01156753, 0.01159783, 0.01163998, 0.01167706, 0.01171015, 0.01174782, 0.01177717, 0.01179225, 0.0118076", \
                        "0.01151004, 0.01151444, 0.01151859, 0.01153012, 0.01153952, 0.01155118, 0.01155943, 0.01156975, 0.01159934, 0.01162497, 0.01164617, 0.01166401, 0.01170591, 0.01173302, 0.01176553, 0.0117921, 0.01180617, 0.01182078", \
                        "0.01165969, 0.0116653, 0.01166433, 0.01167072, 0.01167612, 0.01168266, 0.01168755, 0.01169371, 0.0116968, 0.01170029, 0.01171181, 0.01172174, 0.01174668, 0.01176452, 0.0117881, 0.01180933, 0.01182134, 0.01183437", \
                        "0.01173287, 0.01173434, 0.01173575, 0.01173976, 0.01174326, 0.01174731, 0.01175039, 0.01175444, 0.01175578, 0.0117539, 0.01175066, 0.01175505, 0.01177165, 0.01178414, 0.01180174, 0.01181889, 0.01182917, 0.0118408", \
                        "0.01181486, 0.01181521, 0.01181556, 0.01181667, 0.01181769, 0.01181908, 0.01182019, 0.01182171, 0.01182165, 0.01182021, 0.01181776, 0.01181486, 0.01180474, 0.01181131, 0.01182125, 0.01183219, 0.01183949, 0.0118485", \
                        "0.01185435, 0.01185426, 0.01185419, 0.01185417, 0.01185416, 0.01185447, 0.01185473, 0.01185545, 0.01185416, 0.01185266, 0.01185075, 0.01184847, 0.01183765, 0.01182695, 0.01183325, 0.01184062, 0.01184592, 0.01185298", \
                        "0.01188385, 0.01188064, 0.01188036, 0.01187975, 0.0118792, 0.01187873, 0.01187831, 0.01187754, 0.011876, 0.01187435, 0.01187256, 0.01187064, 0.01186664, 0.01185252, 0.01184258, 0.0118475, 0.01185126, 0.01185664", \
                        "0.01189785, 0.01189746, 0.01189708, 0.01189618, 0.01189537, 0.01189447, 0.01189369, 0.01189231, 0.01189041, 0.01189971, 0.01188691, 0.01188517, 0.01187775, 0.01187007, 0.01185345, 0.01185256, 0.01185533, 0.01185942", \
                        "0.01191831, 0.01191784, 0.01191739, 0.01191846, 0.01191521, 0.01191395, 0.01191283, 0.01191084, 0.01190863, 0.01190676, 0.01190508, 0.01190351, 0.01189728, 0.01189124, 0.01187897, 0.01185978, 0.01186124, 0.0118637", \
                        "0.01193188, 0.01193143, 0.011931, 0.01192982, 0.01192872, 0.01192734, 0.01192608, 0.01192786, 0.01192131, 0.01191919, 0.01191733, 0.01191563, 0.01191016, 0.01190517, 0.01189576, 0.01187921, 0.01186593, 0.01186886", \
                        "0.01194037, 0.01193996, 0.01193956, 0.01193841, 0.01193731, 0.01193591, 0.01193462, 0.01193229, 0.01192967, 0.01192745, 0.01192551, 0.01192375, 0.01191873, 0.01191438, 0.01190648, 0.01189278, 0.01187942, 0.01188247", \
                        "0.01194686, 0.01194646, 0.01194604, 0.01194491, 0.01194382, 0.01194238, 0.01194102, 0.0119385, 0.01193565, 0.01193342, 0.0119365, 0.01192966, 0.01192497, 0.01192101, 0.01191413, 0.01190208, 0.01189058, 0.01189213", \
                        "0.01195216, 0.01195177, 0.01195139, 0.01195022, 0.01194913, 0.01194919, 0.01194632, 0.01194381, 0.01194095, 0.01193848, 0.01193621, 0.01193433, 0.01192976, 0.0119261, 0.01191991, 0.01190911, 0.01189892, 0.01189952", \
                        "0.01196053, 0.01196018, 0.01195984, 0.0119588, 0.01195781, 0.01195646, 0.01195519, 0.01195355, 0.01195105, 0.01194753, 0.01194534, 0.01194332, 0.01193858, 0.01193468, 0.01192839, 0.0119195, 0.01191145, 0.01191148", \
                        "0.01196573, 0.01196542, 0.01196512, 0.01196419, 0.0119633, 0.01196206, 0.01196089, 0.01195869, 0.01195599, 0.01195361, 0.01195146, 0.0119495, 0.01194484, 0.01194105, 0.01193504, 0.01192674, 0.01191976, 0.0119193", \
                        "0.01196928, 0.011969, 0.01196873, 0.01196789, 0.01196708, 0.01196594, 0.01196485, 0.0119628, 0.01196025, 0.01195797, 0.0119559, 0.01195398, 0.01194948, 0.0119458, 0.01193993, 0.01193237, 0.01192603, 0.01192498", \
                        "0.01197186, 0.0119716, 0.01197135, 0.01197058, 0.01197121, 0.01196878, 0.01196777, 0.01196585, 0.01196436, 0.01196127, 0.01195926, 0.01195741, 0.01195307, 0.01194951, 0.0119438, 0.01193669, 0.01193099, 0.01192953" \
                    );
                }
                receiver_capacitance1_rise ("del_18x18_inv_4") {
                    values ( \
                        "0.009048762, 0.009158411, 0.009267878, 0.009560175, 0.009788492, 0.01005947, 0.01025011, 0.01049388, 0.01071153, 0.0107918, 0.01086264, 0.01091047, 0.01099459, 0.01105471, 0.01107433, 0.011101, 0.01111361, 0.01112576", \
                        "0.009655352, 0.009709924, 0.009767355, 0.009935732, 0.01008273, 0.01027455, 0.01041753, 0.01061346, 0.01079046, 0.01088764, 0.01094697, 0.01098581, 0.01104162, 0.011079, 0.0111155, 0.01114041, 0.01115222, 0.01116361", \
                        "0.01010103, 0.01012173, 0.01014563, 0.01023265, 0.01032413, 0.01045202, 0.01055662, 0.01070872, 0.01085508, 0.0109392, 0.01096115, 0.01102775, 0.01106732, 0.01110142, 0.01113502, 0.01115813, 0.01116913, 0.01117978", \
                        "0.01080978, 0.01078731, 0.01077126, 0.01074877, 0.01075202, 0.010783, 0.01081991, 0.01089002, 0.01097347, 0.01102824, 0.01106538, 0.01109163, 0.0111385, 0.0111591, 0.0111594, 0.0111784, 0.01118757, 0.01119653", \
                        "0.01127946, 0.01123433, 0.0111964, 0.01111346, 0.01106758, 0.01103414, 0.01102533, 0.01103888, 0.01107176, 0.01110071, 0.01112313, 0.01114019, 0.01117318, 0.01118897, 0.01117528, 0.01119027, 0.01119765, 0.01120495", \
                        "0.01186228, 0.01179586, 0.01174207, 0.01161658, 0.01153066, 0.01143243, 0.01136419, 0.01129411, 0.01125267, 0.01123751, 0.01123531, 0.01123122, 0.01123425, 0.01123764, 0.0112403, 0.01120983, 0.01121319, 0.01121674", \
                        "0.01229784, 0.012195, 0.01211173, 0.01192557, 0.01180896, 0.01168845, 0.01160721, 0.01149946, 0.01140463, 0.01135309, 0.01132792, 0.01131051, 0.01128532, 0.01127676, 0.0112689, 0.01126154, 0.01125458, 0.01122608", \
                        "0.01273043, 0.01259292, 0.01248034, 0.01222506, 0.01206409, 0.0119004, 0.01179641, 0.01166755, 0.0115485, 0.01147794, 0.01143098, 0.01140397, 0.01134886, 0.01132445, 0.01130159, 0.01128517, 0.01127517, 0.01123561", \
                        "0.01310782, 0.01294387, 0.01280788, 0.01249436, 0.01229327, 0.01208692, 0.01195575, 0.01179692, 0.01165943, 0.01157752, 0.01152049, 0.01147944, 0.01140678, 0.01136958, 0.01133311, 0.01130787, 0.01129415, 0.01127671", \
                        "0.01373359, 0.01353703, 0.01336946, 0.01296868, 0.01270214, 0.01242181, 0.01224057, 0.0120197, 0.01183272, 0.01172804, 0.01165827, 0.01160723, 0.01150321, 0.01145028, 0.01139076, 0.011348, 0.01132639, 0.01130258", \
                        "0.01428993, 0.01408015, 0.01389537, 0.01343374, 0.01311289, 0.01276498, 0.01253499, 0.01224994, 0.01200599, 0.01187036, 0.01178286, 0.0117204, 0.01159738, 0.01152573, 0.01145043, 0.01139012, 0.01135954, 0.01132755", \
                        "0.01471509, 0.01450782, 0.01431987, 0.01382886, 0.01347215, 0.01307298, 0.01280288, 0.01246209, 0.01216577, 0.0119999, 0.01189324, 0.01181817, 0.01167465, 0.01159344, 0.01150378, 0.01142915, 0.01139023, 0.01134992", \
                        "0.01504063, 0.01485305, 0.01466586, 0.01416655, 0.01378886, 0.01335167, 0.01304907, 0.01266015, 0.01231632, 0.01212198, 0.01199655, 0.01190846, 0.01174265, 0.01165213, 0.01154714, 0.01146539, 0.01141915, 0.01137084", \
                        "0.01522176, 0.01511335, 0.01495941, 0.01445641, 0.01406771, 0.01360483, 0.01327642, 0.01284626, 0.01245945, 0.0122385, 0.01209521, 0.01199442, 0.01180561, 0.01170471, 0.01159046, 0.01149914, 0.01144659, 0.01139071", \
                        "0.01532994, 0.01531565, 0.01528673, 0.01500656, 0.01459878, 0.01410657, 0.0137392, 0.01323674, 0.01276633, 0.01249077, 0.01230973, 0.01218148, 0.01194046, 0.01181382, 0.01167689, 0.01156837, 0.01150443, 0.0114336", \
                        "0.01534485, 0.01534291, 0.01533896, 0.01527947, 0.01503741, 0.0145154, 0.01412998, 0.01358092, 0.01304586, 0.01272412, 0.01250981, 0.01235673, 0.01206664, 0.01191404, 0.01175216, 0.01162439, 0.01155579, 0.01147315", \
                        "0.01534997, 0.01534937, 0.01534853, 0.01533781, 0.01527215, 0.01487034, 0.01446409, 0.01388576, 0.01330196, 0.01294152, 0.012698, 0.01252255, 0.01218692, 0.01200923, 0.01182167, 0.01167793, 0.01159766, 0.01150969", \
                        "0.01535316, 0.01535276, 0.01535233, 0.0153497, 0.01533488, 0.01516512, 0.01475645, 0.01415792, 0.01353727, 0.01314482, 0.01287579, 0.01268022, 0.01230242, 0.01210083, 0.01188782, 0.01172702, 0.01163975, 0.01153858" \
                    );
                }
                receiver_capacitance2_fall ("del_18x18_inv_4") {
                    values ( \
                        "0.01079363, 0.01081133, 0.01082712, 0.01086767, 0.01089519, 0.01091887, 0.01093056, 0.01093652, 0.01092935, 0.01091835, 0.01090814, 0.01089947, 0.01088008, 0.0108701, 0.01085598, 0.01084648, 0.0108417, 0.01083689", \
                        "0.01120567, 0.01117685, 0.01115381, 0.01110358, 0.01107358, 0.0110447, 0.01102644, 0.010999, 0.01097044, 0.01095024, 0.01093478, 0.01092333, 0.01089608, 0.01088046, 0.01086302, 0.01084964, 0.01084282, 0.01083592", \
                        "0.01165409, 0.01157505, 0.01151162, 0.01137134, 0.0112853, 0.01119954, 0.01114648, 0.01108395, 0.01102624, 0.01099217, 0.01096876, 0.01095132, 0.01091574, 0.01089541, 0.01087288, 0.0108556, 0.01084674, 0.01083776", \
                        "0.01274439, 0.01254974, 0.01239191, 0.01203954, 0.01182126, 0.01160292, 0.01146724, 0.01130742, 0.01117752, 0.0111075, 0.01106121, 0.01102877, 0.01096729, 0.01093431, 0.01089889, 0.01087221, 0.01085869, 0.01084503", \
                        "0.01371277, 0.01345042, 0.01322633, 0.0127013, 0.0123645, 0.01202181, 0.01180671, 0.01155152, 0.01134317, 0.01123251, 0.01116329, 0.01111411, 0.01102349, 0.01097659, 0.01092762, 0.01089125, 0.01087285, 0.0108542", \
                        "0.01495689, 0.01481535, 0.01465019, 0.01404354, 0.013512, 0.01294508, 0.01257417, 0.01212043, 0.01174053, 0.01153509, 0.01140665, 0.0113186, 0.01116036, 0.01107872, 0.0109958, 0.01093608, 0.01090638, 0.01087649", \
                        "0.01525487, 0.01521844, 0.01516747, 0.01489472, 0.01448805, 0.01378752, 0.01328068, 0.01266578, 0.01213412, 0.01184098, 0.01165575, 0.01152822, 0.01129862, 0.01118421, 0.01106591, 0.01098184, 0.01094049, 0.0108992", \
                        "0.01532371, 0.01531753, 0.01530746, 0.01523292, 0.01506896, 0.0146177, 0.01406802, 0.01325168, 0.01257091, 0.01218651, 0.01194049, 0.01176985, 0.01145899, 0.01130416, 0.01114786, 0.01103521, 0.01098015, 0.01092551", \
                        "0.01534259, 0.01534157, 0.01533973, 0.01532195, 0.01526866, 0.01506027, 0.01469748, 0.01383195, 0.01298499, 0.01252042, 0.01221879, 0.01200778, 0.01161992, 0.01142437, 0.0112295, 0.01108898, 0.01102007, 0.01095201", \
                        "0.01535757, 0.01535762, 0.01535764, 0.01535692, 0.01535259, 0.01532116, 0.01522802, 0.01478971, 0.01379178, 0.01314855, 0.01275046, 0.01246769, 0.01193724, 0.0116651, 0.01138988, 0.01119672, 0.01110026, 0.0110051", \
                        "0.01536533, 0.0153655, 0.01536566, 0.01536606, 0.0153662, 0.01536372, 0.01534969, 0.01522606, 0.01463767, 0.01386958, 0.01332391, 0.0129669, 0.01229185, 0.01193796, 0.01157479, 0.01131747, 0.01119265, 0.0110664", \
                        "0.01536962, 0.01536981, 0.01536999, 0.01537053, 0.01537101, 0.0153714, 0.01536997, 0.0153412, 0.01508988, 0.01454029, 0.01391869, 0.01344516, 0.01263224, 0.01220392, 0.01175808, 0.01143797, 0.0112823, 0.01112775", \
                        "0.01537163, 0.01537184, 0.01537206, 0.01537268, 0.01537323, 0.01537401, 0.01537447, 0.01536913, 0.01527568, 0.0149671, 0.0144736, 0.01395252, 0.01295781, 0.01246198, 0.01193854, 0.0115583, 0.01137182, 0.01118847", \
                        "0.0153724, 0.01537263, 0.01537284, 0.01537353, 0.01537415, 0.01537503, 0.01537579, 0.01537575, 0.01534386, 0.01519023, 0.01486529, 0.01442521, 0.01327276, 0.01271175, 0.01211584, 0.01167764, 0.01146125, 0.01124829", \
                        "0.01537305, 0.01537326, 0.01537347, 0.01537412, 0.01537473, 0.01537563, 0.01537646, 0.0153779, 0.01537706, 0.0153529, 0.01526309, 0.01507553, 0.01403931, 0.01325943, 0.01251116, 0.01194833, 0.01166573, 0.0113841", \
                        "0.01537327, 0.01537346, 0.01537365, 0.01537424, 0.01537481, 0.01537565, 0.01537645, 0.01537789, 0.0153796, 0.01537744, 0.01535782, 0.01529759, 0.01469117, 0.01382739, 0.01288598, 0.01221131, 0.01186674, 0.01151943", \
                        "0.01537345, 0.01537363, 0.0153738, 0.01537434, 0.01537487, 0.01537564, 0.01537639, 0.01537776, 0.0153796, 0.01538068, 0.01537762, 0.01536103, 0.01506701, 0.01438637, 0.013246, 0.01246617, 0.01206367, 0.0116537", \
                        "0.01537345, 0.0153736, 0.01537376, 0.01537427, 0.01537474, 0.01537546, 0.01537616, 0.01537745, 0.01537923, 0.01538071, 0.01538119, 0.01537755, 0.01524813, 0.01480114, 0.01361575, 0.01271274, 0.01225613, 0.01178618" \
                    );
                }
                receiver_capacitance2_rise ("del_18x18_inv_4") {
                    values ( \
                        "0.01654163, 0.01604998, 0.01561259, 0.01460143, 0.01394945, 0.01326979, 0.01283559, 0.0123167, 0.01189485, 0.01167567, 0.01154022, 0.01144906, 0.01128868, 0.01121237, 0.01113574, 0.01108414, 0.01105962, 0.01103591", \
                        "0.0173521, 0.01724364, 0.01711401, 0.01651586, 0.01571354, 0.01454672, 0.01386926, 0.0130862, 0.01243583, 0.01208763, 0.01187193, 0.01172574, 0.01146686, 0.01133909, 0.01121335, 0.01112667, 0.01108528, 0.0110451", \
                        "0.01705781, 0.01703288, 0.01700202, 0.01685655, 0.01661442, 0.0159525, 0.01508033, 0.01383058, 0.01296433, 0.0124997, 0.01221135, 0.01200965, 0.01165514, 0.01147852, 0.01130353, 0.01118219, 0.01112405, 0.01106748", \
                        "0.01643236, 0.01645437, 0.01646998, 0.01649083, 0.01648434, 0.01643682, 0.01632745, 0.01578317, 0.014297, 0.0134237, 0.01296629, 0.01265475, 0.01208752, 0.01180342, 0.01152143, 0.01132175, 0.01122546, 0.01113144", \
                        "0.01599641, 0.01604121, 0.01607879, 0.01616078, 0.01620568, 0.01623744, 0.01624169, 0.01617714, 0.01565802, 0.01463195, 0.01375902, 0.01328496, 0.01251479, 0.0121281, 0.01174097, 0.01146503, 0.01133129, 0.01120024", \
                        "0.01544701, 0.01551319, 0.01556675, 0.01569162, 0.01577689, 0.01587435, 0.0159418, 0.01601004, 0.01604268, 0.01596844, 0.01569045, 0.01518124, 0.01350176, 0.01285672, 0.01223518, 0.01179456, 0.01157707, 0.01136254", \
                        "0.01502582, 0.01512846, 0.01521153, 0.01539716, 0.01551326, 0.01563315, 0.01571377, 0.01582022, 0.0159133, 0.01595922, 0.01596052, 0.01588587, 0.01487405, 0.0136329, 0.01271916, 0.01211503, 0.01181727, 0.01152442", \
                        "0.01460224, 0.01473958, 0.014852, 0.01510683, 0.01526735, 0.01543054, 0.01553399, 0.01566178, 0.01577957, 0.01584879, 0.01589306, 0.01591498, 0.01570549, 0.01484176, 0.01327404, 0.01247785, 0.01209191, 0.01170949", \
                        "0.01423028, 0.01439408, 0.01452992, 0.01484304, 0.01504372, 0.01524962, 0.01538032, 0.01553818, 0.01567462, 0.01575548, 0.01581136, 0.01585063, 0.01587351, 0.01556057, 0.01399527, 0.01283217, 0.01236008, 0.01188819", \
                        "0.0136108, 0.01380724, 0.01397467, 0.01437509, 0.01464127, 0.01492119, 0.01510203, 0.01532207, 0.01550823, 0.01561204, 0.01568094, 0.0157311, 0.01583116, 0.01585468, 0.01536252, 0.01361136, 0.01288625, 0.01224507", \
                        "0.01305844, 0.0132681, 0.01345276, 0.01391406, 0.0142346, 0.01458217, 0.0148118, 0.01509615, 0.01533938, 0.01547429, 0.01556105, 0.01562278, 0.01574402, 0.01581218, 0.01579833, 0.01482609, 0.01354956, 0.01264685", \
                        "0.01263571, 0.01284286, 0.01303071, 0.01352143, 0.01387784, 0.01427669, 0.01454648, 0.01488663, 0.01518232, 0.01534754, 0.01545354, 0.01552796, 0.01567, 0.01574966, 0.01582863, 0.01552902, 0.01446945, 0.01304555", \
                        "0.01231179, 0.01249927, 0.01268635, 0.01318537, 0.01356332, 0.0139997, 0.01430201, 0.01469033, 0.01503356, 0.0152273, 0.01535214, 0.01543963, 0.01560416, 0.01569341, 0.01579413, 0.01576518, 0.01520287, 0.01349071", \
                        "0.01213185, 0.01224016, 0.01239399, 0.01289673, 0.01328517, 0.01374778, 0.0140759, 0.01450549, 0.01489174, 0.01511215, 0.01525486, 0.01535509, 0.01554279, 0.01564256, 0.01575432, 0.01581602, 0.01558647, 0.01407923", \
                        "0.0120254, 0.0120396, 0.01206843, 0.01234836, 0.01275593, 0.01324789, 0.01361502, 0.01411697, 0.01458691, 0.01486198, 0.01504255, 0.0151703, 0.01541039, 0.01553609, 0.0156711, 0.01578016, 0.01580706, 0.01525524", \
                        "0.01201155, 0.0120134, 0.01201726, 0.01207654, 0.0123184, 0.01284019, 0.01322538, 0.013774, 0.01430861, 0.01462992, 0.01484379, 0.01499643, 0.01528568, 0.01543743, 0.01559765, 0.01572334, 0.0157909, 0.01569819", \
                        "0.01200726, 0.01200778, 0.01200854, 0.01201905, 0.01208452, 0.01248612, 0.01289399, 0.01347007, 0.01405347, 0.01441349, 0.0146566, 0.01483167, 0.01516653, 0.01534344, 0.01552946, 0.01567155, 0.01574976, 0.01579763", \
                        "0.01200456, 0.01200488, 0.01200523, 0.01200767, 0.01202231, 0.01219186, 0.01260214, 0.01319967, 0.01381873, 0.01421079, 0.01447945, 0.01467462, 0.0150517, 0.01525259, 0.01546415, 0.01562358, 0.01570939, 0.01579762" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_18x18_inv_4") {
                    values ( \
                        "0.01179038, 0.0132536, 0.01471553, 0.01942819, 0.02414459, 0.03173951, 0.03933167, 0.05451203, 0.07899086, 0.1034708, 0.1279505, 0.1524293, 0.2313837, 0.3103394, 0.468246, 0.7229119, 0.9775748, 1.486903", \
                        "0.01179099, 0.0132518, 0.0147155, 0.01943129, 0.02414542, 0.03174424, 0.03934586, 0.05452837, 0.07901166, 0.1034906, 0.1279681, 0.1524457, 0.2314013, 0.310356, 0.4682633, 0.7229289, 0.9775918, 1.48692", \
                        "0.01179043, 0.01325182, 0.01471478, 0.01942951, 0.02414623, 0.03174971, 0.03935062, 0.05454123, 0.07903126, 0.1035111, 0.1279848, 0.1524674, 0.2314181, 0.3103743, 0.4682808, 0.7229462, 0.9776089, 1.486937", \
                        "0.01372001, 0.0148478, 0.01602542, 0.02003476, 0.02429079, 0.03175151, 0.03935201, 0.05455222, 0.07905991, 0.1035592, 0.1280327, 0.1525064, 0.2314617, 0.3104178, 0.4683215, 0.7229866, 0.9776475, 1.486976", \
                        "0.01694899, 0.0178496, 0.0188342, 0.02230685, 0.02611493, 0.03271342, 0.03967447, 0.05455106, 0.0790642, 0.1035739, 0.1280807, 0.152558, 0.2315119, 0.3104611, 0.4683651, 0.7230279, 0.9776893, 1.487014", \
                        "0.02273038, 0.02419665, 0.02559171, 0.02969758, 0.03261996, 0.03799148, 0.04393524, 0.05686301, 0.07950757, 0.1035588, 0.1280774, 0.1525671, 0.2316302, 0.3105561, 0.4684684, 0.7231254, 0.9777823, 1.487105", \
                        "0.02746608, 0.02917436, 0.03078813, 0.03546314, 0.03961139, 0.04523294, 0.05029545, 0.06174804, 0.08251486, 0.1049065, 0.1283332, 0.1525971, 0.2316134, 0.3107053, 0.4685598, 0.7232242, 0.9778844, 1.487207", \
                        "0.03240329, 0.0343812, 0.03624753, 0.04159663, 0.04628331, 0.05294214, 0.05890147, 0.06910543, 0.08793206, 0.1087465, 0.1308092, 0.1537908, 0.2316551, 0.3107036, 0.4687251, 0.7233613, 0.9780024, 1.487306", \
                        "0.03685811, 0.03910718, 0.04121159, 0.04723396, 0.05245658, 0.0598197, 0.06632597, 0.07761423, 0.09477309, 0.1141368, 0.1349708, 0.1568492, 0.2319409, 0.3106946, 0.4688012, 0.7234488, 0.9780913, 1.487433", \
                        "0.04462102, 0.04736928, 0.04992192, 0.05721146, 0.06351075, 0.07227049, 0.07991539, 0.09316691, 0.1110768, 0.1280433, 0.1466863, 0.1665592, 0.2364177, 0.3115681, 0.4688053, 0.7237592, 0.9783177, 1.48768", \
                        "0.05229778, 0.0555054, 0.05850971, 0.06715269, 0.07458303, 0.08489062, 0.09382042, 0.1090761, 0.1295917, 0.147186, 0.16386, 0.1818169, 0.2463181, 0.3171199, 0.4689503, 0.7236874, 0.9785612, 1.487971", \
                        "0.05908886, 0.06269818, 0.06610257, 0.07588398, 0.0843612, 0.0961224, 0.1062694, 0.1235257, 0.1463886, 0.1658675, 0.1833321, 0.1997843, 0.259534, 0.3264391, 0.4721125, 0.7238107, 0.9787689, 1.488242", \
                        "0.06536899, 0.06928609, 0.07299128, 0.08378944, 0.09318118, 0.1062727, 0.1175936, 0.1367616, 0.1619335, 0.1831622, 0.2020956, 0.2194365, 0.2752889, 0.3385701, 0.478374, 0.7238409, 0.9787351, 1.488571", \
                        "0.07127866, 0.07547698, 0.07944289, 0.09106586, 0.1012959, 0.115602, 0.1279982, 0.1489773, 0.1764878, 0.1994446, 0.219749, 0.2382159, 0.2927665, 0.352787, 0.487132, 0.7259559, 0.9786983, 1.488622", \
                        "0.0840983, 0.08874217, 0.09319282, 0.1063475, 0.1181214, 0.1347994, 0.1494312, 0.1743054, 0.2067708, 0.2336577, 0.257118, 0.2783173, 0.337355, 0.3914721, 0.5145547, 0.7391649, 0.9813561, 1.488624", \
                        "0.09624044, 0.1012282, 0.1060151, 0.1203453, 0.1332718, 0.1518641, 0.1683031, 0.1965784, 0.2336485, 0.2642566, 0.2908489, 0.3146311, 0.3800333, 0.4355144, 0.5492957, 0.7608465, 0.9927577, 1.488726", \
                        "0.1079792, 0.1132432, 0.1182958, 0.1335251, 0.1473791, 0.1675059, 0.1854999, 0.2167502, 0.2579686, 0.2921357, 0.3216599, 0.3480454, 0.419725, 0.4799096, 0.5889388, 0.7888495, 1.011072, 1.491944", \
                        "0.1195168, 0.1249728, 0.1302295, 0.1462014, 0.1608352, 0.1822301, 0.2015042, 0.2353048, 0.2803707, 0.3177821, 0.3501974, 0.3790452, 0.4568825, 0.5216221, 0.6321317, 0.8217858, 1.034748, 1.501227" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
