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
    lu_table_template ("del_17x18_inv_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.001056375, 0.00161275, 0.00340734, 0.00520193, 0.00809615, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
    }
    cell ("elt_inv_x4") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (13 and 48 of 288), 13 x 13 (4 and 14 of 1152), 17 x 18 (0 and 0 of 2176) */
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
                cell_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.006658116, 0.006969119, 0.007259405, 0.008089372, 0.008756002, 0.009730582, 0.01068144, 0.01254532, 0.01550425, 0.01842567, 0.02135715, 0.02428452, 0.03370992, 0.04312653, 0.06194972, 0.09229892, 0.1226446, 0.1833331", \
                        "0.007646777, 0.008060479, 0.00844712, 0.009553929, 0.01050781, 0.01183831, 0.01299847, 0.01495326, 0.01791474, 0.02085381, 0.02378192, 0.02670416, 0.0361028, 0.04552065, 0.06434495, 0.09469513, 0.1250413, 0.1857303", \
                        "0.008271432, 0.008770889, 0.009238737, 0.01057932, 0.01173553, 0.01334611, 0.01474636, 0.01715347, 0.02034669, 0.02328267, 0.02620952, 0.0291315, 0.03850325, 0.04792013, 0.06674374, 0.09709318, 0.1274395, 0.1881286", \
                        "0.008998975, 0.009662327, 0.01028396, 0.01207117, 0.01361664, 0.01576927, 0.01763725, 0.02083166, 0.02508038, 0.02867428, 0.03185062, 0.03476388, 0.04415865, 0.05354856, 0.07228633, 0.1026303, 0.1329746, 0.1936612", \
                        "0.009174202, 0.009973347, 0.01072308, 0.01288183, 0.01475097, 0.01735922, 0.01962232, 0.02348574, 0.02860219, 0.03291171, 0.03670812, 0.04014404, 0.04980898, 0.05918583, 0.07784383, 0.1081775, 0.1385174, 0.1991994", \
                        "0.008474942, 0.00953812, 0.01053558, 0.01340697, 0.01589499, 0.01937334, 0.0223933, 0.02754699, 0.03434994, 0.0400468, 0.04504266, 0.04954674, 0.06191916, 0.07224168, 0.09096833, 0.1210067, 0.1513263, 0.211987", \
                        "0.00688669, 0.008177416, 0.009386407, 0.01286359, 0.01587652, 0.02008449, 0.02373939, 0.02997876, 0.03820377, 0.04507882, 0.05109063, 0.05650018, 0.07130678, 0.08361045, 0.1040631, 0.1342239, 0.1644446, 0.2248043", \
                        "0.001407743, 0.003145375, 0.004772329, 0.00944266, 0.01348108, 0.01911066, 0.0239963, 0.03232722, 0.04329661, 0.05244295, 0.06042787, 0.06758959, 0.08710533, 0.1032328, 0.1298987, 0.1643558, 0.1945428, 0.2549178", \
                        "-0.005538023, -0.003415513, -0.001430068, 0.004264106, 0.009182218, 0.0160304, 0.02196483, 0.03207131, 0.04536123, 0.05642893, 0.06608109, 0.07472523, 0.09822566, 0.117587, 0.1494865, 0.190552, 0.224547, 0.2850238", \
                        "-0.01461495, -0.01210349, -0.009753907, -0.003013604, 0.002804205, 0.0109013, 0.01791334, 0.02983986, 0.0454975, 0.05852367, 0.06986745, 0.08002159, 0.1075812, 0.1302292, 0.1674351, 0.2151886, 0.2546172, 0.319878", \
                        "-0.02445287, -0.02159183, -0.01891613, -0.01123464, -0.004605205, 0.004622294, 0.0126099, 0.02618796, 0.04400027, 0.05879709, 0.07167579, 0.08319868, 0.1144202, 0.1400322, 0.1820446, 0.2358242, 0.2801129, 0.3532146", \
                        "-0.03482423, -0.0316502, -0.02867519, -0.0201375, -0.01276049, -0.002493811, 0.006396569, 0.02150145, 0.04130176, 0.05773979, 0.07203661, 0.08481482, 0.1194232, 0.1477863, 0.1942206, 0.2535227, 0.3023165, 0.3826976", \
                        "-0.04559852, -0.04213283, -0.03888423, -0.02955657, -0.02148963, -0.01025288, -0.00052226, 0.0160151, 0.0376825, 0.05565488, 0.07128101, 0.08523977, 0.1230124, 0.1539341, 0.2044979, 0.2689931, 0.3219678, 0.4091087", \
                        "-0.07151634, -0.06746261, -0.0636586, -0.05269866, -0.04320336, -0.02994926, -0.01845893, 0.001080984, 0.02668403, 0.04791537, 0.06634289, 0.08280506, 0.1272731, 0.1635997, 0.2228903, 0.2982903, 0.3600592, 0.4614313", \
                        "-0.09848889, -0.09392667, -0.08964262, -0.0772653, -0.06650617, -0.05146772, -0.03841027, -0.01617301, 0.01299119, 0.03715771, 0.05813442, 0.07686127, 0.1273969, 0.1686301, 0.2358103, 0.3210789, 0.3907701, 0.5049309", \
                        "-0.1261844, -0.1211799, -0.1164674, -0.1028258, -0.09094136, -0.07428717, -0.05980463, -0.03510288, -0.002690162, 0.02419658, 0.04753314, 0.06836518, 0.1245027, 0.1702743, 0.2447331, 0.3390992, 0.4161264, 0.5420875", \
                        "-0.1544184, -0.1490085, -0.1439138, -0.1291312, -0.1162163, -0.09808711, -0.08229796, -0.05532404, -0.01988048, 0.009541767, 0.0350743, 0.05787341, 0.1192802, 0.1692968, 0.250589, 0.3534665, 0.437357, 0.5743453" \
                    );
                }
                cell_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01961458, 0.0208563, 0.02208587, 0.02597666, 0.02979148, 0.03581947, 0.04173132, 0.05330645, 0.07151636, 0.08938741, 0.1070577, 0.1246018, 0.1807301, 0.2365235, 0.3477308, 0.5267123, 0.705537, 1.063036", \
                        "0.02235039, 0.02353088, 0.02470304, 0.02843914, 0.03212385, 0.03797361, 0.04377113, 0.05521074, 0.07336158, 0.0912631, 0.1089951, 0.1266068, 0.182936, 0.2388739, 0.3502633, 0.5293964, 0.7083021, 1.065885", \
                        "0.02530214, 0.02644493, 0.02758313, 0.03122427, 0.03483076, 0.04059064, 0.04627744, 0.05759601, 0.07563944, 0.09350346, 0.1112348, 0.1288655, 0.1852877, 0.2413188, 0.3528433, 0.5321025, 0.7110795, 1.068739", \
                        "0.03240517, 0.03348482, 0.03456767, 0.03806342, 0.04155658, 0.04716806, 0.05275862, 0.06387582, 0.0816638, 0.09940076, 0.1170637, 0.1346604, 0.1911112, 0.247234, 0.3589446, 0.5384153, 0.7175265, 1.07534", \
                        "0.03824678, 0.03973524, 0.04114379, 0.04514521, 0.04855274, 0.05406291, 0.05957242, 0.07057045, 0.08824058, 0.1058056, 0.1233905, 0.1409347, 0.1973044, 0.2534331, 0.3652174, 0.5448212, 0.7240292, 1.081969", \
                        "0.04948243, 0.05143118, 0.0532698, 0.0586219, 0.06333284, 0.07002175, 0.07577308, 0.08657268, 0.1040204, 0.121466, 0.1388873, 0.1561953, 0.212354, 0.2683778, 0.3801465, 0.5598597, 0.7392025, 1.097342", \
                        "0.05909241, 0.06144077, 0.06365381, 0.07008394, 0.07572428, 0.08370416, 0.09073093, 0.1029003, 0.1201809, 0.137511, 0.1548423, 0.1721777, 0.2279233, 0.2838401, 0.395492, 0.5751886, 0.7545767, 1.112829", \
                        "0.07796133, 0.08106842, 0.08399866, 0.09251258, 0.09997443, 0.1105051, 0.1197407, 0.1356792, 0.157037, 0.1751029, 0.1922765, 0.209479, 0.2650313, 0.3206195, 0.4316924, 0.6112041, 0.790547, 1.14886", \
                        "0.09446567, 0.09815441, 0.1016467, 0.111835, 0.1207928, 0.1334539, 0.1445602, 0.1637031, 0.189248, 0.2108256, 0.2298799, 0.2472121, 0.3025115, 0.3579467, 0.4685182, 0.6477449, 0.8269959, 1.185226", \
                        "0.1120392, 0.1162569, 0.1202601, 0.1319997, 0.1423826, 0.1571234, 0.1700931, 0.1924612, 0.2222859, 0.2474091, 0.2695089, 0.2894812, 0.3460216, 0.4012596, 0.5119618, 0.6903018, 0.8693656, 1.22744", \
                        "0.128733, 0.1333745, 0.1377898, 0.1508024, 0.1623755, 0.1788821, 0.1934588, 0.2186764, 0.2523329, 0.2806712, 0.3055563, 0.3280001, 0.3896885, 0.4447968, 0.5552521, 0.7337243, 0.911922, 1.269852", \
                        "0.1448647, 0.149862, 0.1546261, 0.1687132, 0.1812976, 0.1993348, 0.2153293, 0.2430863, 0.2802236, 0.3115037, 0.3389605, 0.3636961, 0.4315143, 0.4884578, 0.5987212, 0.7759652, 0.9546787, 1.31247", \
                        "0.1605982, 0.1659075, 0.1709756, 0.1859926, 0.1994659, 0.2188439, 0.236093, 0.2661441, 0.3064671, 0.3404855, 0.3703283, 0.3972067, 0.4707869, 0.5319372, 0.6422945, 0.8203224, 0.9976965, 1.35529", \
                        "0.1958451, 0.2017518, 0.207403, 0.2242127, 0.2393751, 0.2613472, 0.281046, 0.3156194, 0.3623997, 0.4020296, 0.4368675, 0.4682382, 0.5539551, 0.6249502, 0.7429865, 0.9206281, 1.098601, 1.454318", \
                        "0.2301313, 0.2365302, 0.2426557, 0.2609319, 0.2774796, 0.3015512, 0.3232484, 0.3615867, 0.4138312, 0.4583497, 0.4975825, 0.5329341, 0.629601, 0.7095386, 0.8415799, 1.021212, 1.198937, 1.553549", \
                        "0.2637748, 0.2705959, 0.2771277, 0.2966551, 0.3143852, 0.3402482, 0.3636427, 0.4051799, 0.4621752, 0.5109941, 0.5541498, 0.5931185, 0.6997766, 0.7879057, 0.9332555, 1.122012, 1.299433, 1.655134", \
                        "0.296953, 0.3041431, 0.3110377, 0.3316718, 0.3504319, 0.3778681, 0.4027504, 0.4470754, 0.5082518, 0.5609013, 0.6075901, 0.6498509, 0.7656944, 0.8615136, 1.01934, 1.222407, 1.400139, 1.755504" \
                    );
                }
                fall_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.002863947, 0.00302017, 0.003153598, 0.003657369, 0.004230485, 0.005233226, 0.006295495, 0.008555255, 0.01235605, 0.01616474, 0.01996487, 0.02376413, 0.03601497, 0.0482677, 0.07277272, 0.1122922, 0.1518111, 0.2308497", \
                        "0.003739771, 0.003997894, 0.004243392, 0.004975984, 0.005635186, 0.006473766, 0.007338226, 0.00925168, 0.01262652, 0.01621244, 0.01996367, 0.0237639, 0.03603421, 0.04828273, 0.07278551, 0.1123042, 0.1518216, 0.2308595", \
                        "0.004593187, 0.004890152, 0.005173945, 0.006012044, 0.006764576, 0.007859953, 0.008844451, 0.01050125, 0.01351953, 0.01681458, 0.02028762, 0.02387976, 0.03605714, 0.04829733, 0.07280091, 0.1123124, 0.1518331, 0.2308696", \
                        "0.006428202, 0.006806562, 0.007164773, 0.008213631, 0.009146566, 0.01049242, 0.0117025, 0.01384339, 0.01674024, 0.01945243, 0.02242397, 0.02558054, 0.03657624, 0.04833299, 0.07284401, 0.1123515, 0.1518629, 0.2308925", \
                        "0.008108382, 0.008559398, 0.008983713, 0.01021882, 0.01131082, 0.01286932, 0.01426733, 0.01673179, 0.02011514, 0.02304417, 0.02563771, 0.02841437, 0.0383854, 0.0493222, 0.07290823, 0.1123956, 0.1518812, 0.2309226", \
                        "0.01160044, 0.01219806, 0.01275741, 0.01436813, 0.01577432, 0.01776239, 0.01952469, 0.02261042, 0.02682578, 0.03045823, 0.0337039, 0.03667368, 0.04521412, 0.05451972, 0.07542003, 0.1127894, 0.1519865, 0.2310006", \
                        "0.01478359, 0.01550166, 0.01617583, 0.01810561, 0.01978182, 0.02214203, 0.02421562, 0.02782753, 0.03273473, 0.03695323, 0.0407202, 0.04415934, 0.05376866, 0.06210149, 0.08076294, 0.1151563, 0.1524528, 0.2311216", \
                        "0.02148123, 0.02243847, 0.02332995, 0.02587427, 0.02806973, 0.03114165, 0.03382373, 0.03846269, 0.04470526, 0.0500418, 0.05478399, 0.0591099, 0.0711563, 0.08137035, 0.09864195, 0.1275924, 0.1604854, 0.2327952", \
                        "0.02765361, 0.0288115, 0.02988884, 0.0329526, 0.03558418, 0.03925396, 0.04245465, 0.04795398, 0.05532084, 0.06158376, 0.06714209, 0.07220596, 0.08627546, 0.09816608, 0.1182408, 0.1453465, 0.174495, 0.2407903", \
                        "0.03436272, 0.03572054, 0.0369803, 0.04058064, 0.04366702, 0.04794775, 0.05165919, 0.05803218, 0.06653493, 0.07373512, 0.08012254, 0.08592644, 0.1020085, 0.115581, 0.1384417, 0.1686562, 0.1951413, 0.2552853", \
                        "0.04075805, 0.04229862, 0.04372834, 0.0478119, 0.051299, 0.05614283, 0.06033389, 0.06749315, 0.07700643, 0.0850603, 0.09217205, 0.09862676, 0.1165202, 0.1316012, 0.1569329, 0.1903249, 0.2185972, 0.2735708", \
                        "0.0469192, 0.04861848, 0.05021135, 0.05473931, 0.05861173, 0.06397235, 0.06859753, 0.07649394, 0.08695426, 0.09578014, 0.1035645, 0.1106347, 0.130164, 0.1465812, 0.1742043, 0.2105274, 0.2411502, 0.2947567", \
                        "0.05288395, 0.05474588, 0.05648139, 0.06142564, 0.06565415, 0.07150747, 0.07655245, 0.08513083, 0.09647271, 0.1060293, 0.1144368, 0.1220686, 0.1431288, 0.1608223, 0.1905161, 0.2295243, 0.2623799, 0.3179104", \
                        "0.06611152, 0.06827804, 0.07031619, 0.07612564, 0.08112693, 0.088027, 0.09396444, 0.1040276, 0.1172498, 0.1283081, 0.1380559, 0.1468516, 0.17108, 0.1913951, 0.2254474, 0.2700726, 0.3075812, 0.3706759", \
                        "0.07878459, 0.08123076, 0.0835137, 0.09009224, 0.09578188, 0.1036342, 0.1104056, 0.1218283, 0.1367672, 0.1492374, 0.1601811, 0.1700277, 0.197107, 0.2197737, 0.2576663, 0.3072932, 0.3489362, 0.418862", \
                        "0.09108947, 0.09373523, 0.09624589, 0.1035351, 0.1098334, 0.1185839, 0.1261132, 0.1388131, 0.155399, 0.1691719, 0.1811978, 0.1920277, 0.221755, 0.246544, 0.2879912, 0.3421426, 0.3875394, 0.4636215", \
                        "0.1031021, 0.1059624, 0.1086693, 0.1165507, 0.1234309, 0.1329909, 0.1412438, 0.1551601, 0.1732886, 0.1883009, 0.201382, 0.2131197, 0.2452641, 0.2720529, 0.3167956, 0.3751559, 0.42401, 0.5058685" \
                    );
                }
                receiver_capacitance1_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01110044, 0.01111073, 0.01112028, 0.01113608, 0.01116872, 0.01121551, 0.01125681, 0.01132668, 0.01141215, 0.01147402, 0.01152016, 0.01155559, 0.01162833, 0.01169214, 0.01171277, 0.01174515, 0.01176129, 0.01177736", \
                        "0.0113749, 0.01139195, 0.01138706, 0.01140347, 0.01141667, 0.01142078, 0.01144336, 0.01148127, 0.01152966, 0.01156753, 0.01159783, 0.01163998, 0.01167706, 0.01171015, 0.01174782, 0.01177717, 0.01179225, 0.0118076", \
                        "0.01150974, 0.01151409, 0.01151817, 0.01152969, 0.0115391, 0.01155076, 0.0115414, 0.01156709, 0.01159934, 0.01162497, 0.01164617, 0.01166401, 0.01170591, 0.01173302, 0.01176553, 0.0117921, 0.01180617, 0.01182078", \
                        "0.01166018, 0.01166253, 0.01166487, 0.01167125, 0.01167653, 0.01168299, 0.01168764, 0.01169326, 0.01168641, 0.01170029, 0.01171181, 0.01172174, 0.01174668, 0.01176452, 0.0117881, 0.01180933, 0.01182134, 0.01183437", \
                        "0.01173332, 0.01173471, 0.01173611, 0.01174, 0.01174328, 0.01174747, 0.01175059, 0.01175415, 0.01175549, 0.01174083, 0.01174851, 0.01175505, 0.01177165, 0.01178414, 0.01180174, 0.01181889, 0.01182917, 0.0118408", \
                        "0.01181505, 0.01181535, 0.01181812, 0.01181677, 0.011818, 0.01181958, 0.01182078, 0.01182212, 0.01182222, 0.01182055, 0.01181776, 0.01179609, 0.01180474, 0.01181131, 0.01182125, 0.01183219, 0.01183949, 0.0118485", \
                        "0.01185463, 0.01185661, 0.0118545, 0.01185447, 0.01185451, 0.01185478, 0.01185508, 0.01185545, 0.0118546, 0.01185303, 0.0118509, 0.01184822, 0.01182286, 0.01182695, 0.01183325, 0.01184062, 0.01184592, 0.01185298", \
                        "0.01189803, 0.01189767, 0.01189732, 0.01189638, 0.01189562, 0.01189461, 0.01189379, 0.01189259, 0.01189103, 0.01188931, 0.01188745, 0.01189292, 0.0118784, 0.01187041, 0.0118492, 0.01185256, 0.01185533, 0.01185942", \
                        "0.01191857, 0.01191813, 0.01191772, 0.01191656, 0.01191562, 0.01191418, 0.01191303, 0.01191118, 0.0119115, 0.01190714, 0.01190538, 0.01190362, 0.01189782, 0.01189177, 0.01185813, 0.01185978, 0.01186124, 0.0118637", \
                        "0.01193208, 0.01193165, 0.01193123, 0.01193001, 0.01192895, 0.01192746, 0.01192618, 0.01192406, 0.01192144, 0.0119194, 0.01191768, 0.01191603, 0.01191098, 0.01190599, 0.01189598, 0.01186599, 0.01186593, 0.01186886", \
                        "0.01194056, 0.01194016, 0.01193976, 0.01193859, 0.01193753, 0.01193604, 0.01193473, 0.01193254, 0.01192976, 0.01192756, 0.01192576, 0.01192419, 0.01191957, 0.0119152, 0.0119067, 0.01189302, 0.01186935, 0.01188247", \
                        "0.0119471, 0.01194668, 0.01194629, 0.01194512, 0.01194407, 0.01194255, 0.01194119, 0.01193882, 0.01193742, 0.01193353, 0.01193164, 0.01193003, 0.01192568, 0.0119224, 0.01191424, 0.01189117, 0.01187826, 0.01189213", \
                        "0.01195242, 0.01195202, 0.01195163, 0.01195048, 0.01194944, 0.01194791, 0.01194656, 0.0119442, 0.01194116, 0.01193858, 0.01193646, 0.01193468, 0.01193032, 0.01192664, 0.01191989, 0.01190946, 0.01188743, 0.01189912", \
                        "0.01196075, 0.01196039, 0.01196005, 0.01195901, 0.01195805, 0.01195663, 0.01195535, 0.01195309, 0.01195007, 0.01194757, 0.01194545, 0.01194356, 0.01193883, 0.01193515, 0.01192882, 0.01192034, 0.01191226, 0.01190972", \
                        "0.01196593, 0.01196562, 0.01196532, 0.01196439, 0.01196353, 0.01196224, 0.01196106, 0.01195895, 0.01195608, 0.01195366, 0.01195158, 0.01194974, 0.01194498, 0.01194138, 0.01193562, 0.01192761, 0.01192062, 0.01191707", \
                        "0.01196948, 0.01196921, 0.01196894, 0.01196811, 0.01196732, 0.01196615, 0.01196506, 0.0119631, 0.01196039, 0.01195852, 0.01195607, 0.01195429, 0.01194961, 0.01194598, 0.01194047, 0.01193328, 0.01192694, 0.01192498", \
                        "0.01197207, 0.01197182, 0.01197157, 0.01197082, 0.0119701, 0.01196903, 0.01196803, 0.0119662, 0.01196365, 0.01196146, 0.01195953, 0.0119578, 0.01195323, 0.01194967, 0.01194427, 0.01193755, 0.01193176, 0.01192948" \
                    );
                }
                receiver_capacitance1_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.009048703, 0.009162, 0.009267833, 0.009560084, 0.009788397, 0.01005941, 0.01025008, 0.01049389, 0.01071153, 0.0107918, 0.01086264, 0.01091047, 0.01099459, 0.01105471, 0.01107433, 0.011101, 0.01111361, 0.01112576", \
                        "0.009657369, 0.009712289, 0.009767251, 0.009935598, 0.01008267, 0.01027337, 0.01041744, 0.01061341, 0.01079044, 0.01088764, 0.01094697, 0.01098581, 0.01104162, 0.011079, 0.0111155, 0.01114041, 0.01115222, 0.01116361", \
                        "0.01010286, 0.01012353, 0.01014758, 0.01023512, 0.01032397, 0.01045189, 0.01055654, 0.01070866, 0.01085501, 0.01093917, 0.01099215, 0.01102775, 0.01106732, 0.01110142, 0.01113502, 0.01115813, 0.01116913, 0.01117978", \
                        "0.01081105, 0.01078871, 0.01077286, 0.01075064, 0.0107544, 0.01078289, 0.01081983, 0.01088992, 0.0109734, 0.01102815, 0.01106533, 0.01109158, 0.0111385, 0.0111591, 0.0111594, 0.0111784, 0.01118757, 0.01119653", \
                        "0.01128205, 0.0112358, 0.01119788, 0.01111518, 0.01107212, 0.01103651, 0.01102816, 0.01103878, 0.01107166, 0.01110065, 0.01112306, 0.01114012, 0.01117315, 0.01118897, 0.01117528, 0.01119027, 0.01119765, 0.01120495", \
                        "0.01186336, 0.01179706, 0.01174323, 0.01161761, 0.01153108, 0.01143321, 0.01137038, 0.01129617, 0.01125259, 0.0112374, 0.01123233, 0.0112311, 0.01123416, 0.01123759, 0.01124028, 0.01120983, 0.01121319, 0.01121674", \
                        "0.01229896, 0.01219619, 0.01211292, 0.01192686, 0.01181042, 0.01168992, 0.01160889, 0.01150238, 0.01140654, 0.01135692, 0.01132782, 0.01131029, 0.01129224, 0.01127645, 0.01126871, 0.01126154, 0.01125458, 0.01122608", \
                        "0.01310883, 0.01294489, 0.01280894, 0.01249546, 0.01229451, 0.01208823, 0.01195724, 0.01179884, 0.01166158, 0.01157984, 0.01152387, 0.01148269, 0.01140677, 0.01136926, 0.01133296, 0.01130778, 0.01129413, 0.01127671", \
                        "0.01373467, 0.01353811, 0.01337056, 0.01296981, 0.0127034, 0.01242307, 0.01224195, 0.01202138, 0.01183468, 0.0117302, 0.01166094, 0.01161005, 0.01150719, 0.01145494, 0.0113905, 0.01134799, 0.0113263, 0.01130256", \
                        "0.01429095, 0.01408116, 0.01389642, 0.01343481, 0.01311404, 0.01276612, 0.01253621, 0.01225142, 0.01200757, 0.01187222, 0.01178497, 0.01172299, 0.01160042, 0.01152969, 0.01145031, 0.01138996, 0.01135953, 0.01132746", \
                        "0.01471616, 0.01450885, 0.01432092, 0.01383085, 0.0134733, 0.0130741, 0.01280406, 0.01246591, 0.01216723, 0.01200157, 0.01189512, 0.01182036, 0.01167738, 0.01159686, 0.01150367, 0.01142902, 0.0113901, 0.01134985", \
                        "0.01504195, 0.01485436, 0.01466702, 0.01416767, 0.01378954, 0.01335281, 0.01305024, 0.01266151, 0.01231845, 0.01212355, 0.01199837, 0.01191055, 0.01174943, 0.01165511, 0.01155134, 0.01146524, 0.01141908, 0.01137075", \
                        "0.01522275, 0.01511478, 0.01496099, 0.01445761, 0.01406898, 0.01360602, 0.01327763, 0.01284764, 0.01246084, 0.01224004, 0.01209695, 0.01199925, 0.01180804, 0.01170744, 0.01159635, 0.011499, 0.01144646, 0.01139064", \
                        "0.0153303, 0.01531614, 0.01528747, 0.01500823, 0.0146, 0.01410769, 0.01374033, 0.01323801, 0.01276756, 0.01249211, 0.01231122, 0.01218319, 0.01194235, 0.01181608, 0.01168, 0.01156827, 0.01150431, 0.0114335", \
                        "0.0153451, 0.01534322, 0.01533932, 0.01528033, 0.01503923, 0.01451655, 0.01413111, 0.01358217, 0.01304835, 0.01272537, 0.0125112, 0.0123583, 0.01206835, 0.01191603, 0.01175491, 0.01162796, 0.01155569, 0.01147304", \
                        "0.01535019, 0.01534964, 0.01534883, 0.01533825, 0.01527327, 0.01487224, 0.01446345, 0.01388704, 0.01330315, 0.01294277, 0.01269936, 0.01252406, 0.01218854, 0.0120111, 0.01182422, 0.01168102, 0.01160155, 0.01150957", \
                        "0.01535339, 0.01535301, 0.01535262, 0.01535006, 0.01533544, 0.01516704, 0.01475622, 0.01415807, 0.0135385, 0.01314609, 0.01287716, 0.01268173, 0.01230401, 0.01210263, 0.01189026, 0.01172985, 0.01164313, 0.01155" \
                    );
                }
                receiver_capacitance2_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01079384, 0.01081153, 0.01082736, 0.01086968, 0.01089494, 0.01091887, 0.01093056, 0.01093652, 0.01092935, 0.01091835, 0.01090814, 0.01089947, 0.01088008, 0.0108701, 0.01085598, 0.01084648, 0.0108417, 0.01083689", \
                        "0.01120576, 0.01117697, 0.01115395, 0.01110378, 0.01107377, 0.01104708, 0.01102638, 0.010999, 0.01097044, 0.01095024, 0.01093478, 0.01092333, 0.01089608, 0.01088046, 0.01086302, 0.01084964, 0.01084282, 0.01083592", \
                        "0.01165415, 0.0115751, 0.01151168, 0.01137146, 0.01128541, 0.01119959, 0.01115052, 0.0110839, 0.01102624, 0.01099217, 0.01096876, 0.01095132, 0.01091574, 0.01089541, 0.01087288, 0.0108556, 0.01084674, 0.01083776", \
                        "0.01274434, 0.01254968, 0.01239183, 0.01203944, 0.01182118, 0.01160285, 0.01146726, 0.01130762, 0.01117995, 0.0111075, 0.01106121, 0.01102877, 0.01096729, 0.01093431, 0.01089889, 0.01087221, 0.01085869, 0.01084503", \
                        "0.01371284, 0.01345042, 0.01322632, 0.01270128, 0.01236449, 0.01202179, 0.01180666, 0.01155157, 0.01134308, 0.01123518, 0.01116344, 0.01111411, 0.01102349, 0.01097659, 0.01092762, 0.01089125, 0.01087285, 0.0108542", \
                        "0.01495695, 0.0148154, 0.01465025, 0.01404355, 0.01351203, 0.01294501, 0.01257408, 0.01212035, 0.0117404, 0.01153501, 0.01140665, 0.01132275, 0.01116036, 0.01107872, 0.0109958, 0.01093608, 0.01090638, 0.01087649", \
                        "0.01525488, 0.01521847, 0.01516752, 0.01489482, 0.01448819, 0.01378752, 0.01328067, 0.01266578, 0.01213404, 0.0118409, 0.0116557, 0.01152831, 0.0113016, 0.01118421, 0.01106591, 0.01098184, 0.01094049, 0.0108992", \
                        "0.01534256, 0.01534153, 0.01533969, 0.01532194, 0.01526867, 0.01506032, 0.01469752, 0.01383198, 0.0129849, 0.01252031, 0.01221867, 0.01200772, 0.01161972, 0.01142431, 0.01123016, 0.01108898, 0.01102007, 0.01095201", \
                        "0.01535752, 0.01535757, 0.01535757, 0.01535687, 0.01535254, 0.01532116, 0.01522805, 0.01478985, 0.01379193, 0.0131485, 0.01275043, 0.01246767, 0.0119371, 0.01166499, 0.01139457, 0.01119672, 0.01110026, 0.0110051", \
                        "0.01536529, 0.01536546, 0.01536561, 0.01536602, 0.01536616, 0.0153637, 0.01534968, 0.0152261, 0.01463773, 0.01386959, 0.0133239, 0.01296683, 0.01229168, 0.0119378, 0.01157477, 0.01132057, 0.01119265, 0.0110664", \
                        "0.01536959, 0.01536977, 0.01536995, 0.01537049, 0.01537097, 0.01537138, 0.01536995, 0.01534119, 0.01508991, 0.01454035, 0.01391878, 0.01344512, 0.01263211, 0.01220375, 0.01175803, 0.01143792, 0.01128472, 0.01112775", \
                        "0.01537157, 0.0153718, 0.015372, 0.01537262, 0.01537319, 0.01537398, 0.01537445, 0.01536909, 0.01527563, 0.01496715, 0.01447368, 0.01395261, 0.01295773, 0.01246186, 0.01193852, 0.01156473, 0.01137598, 0.01118847", \
                        "0.01537235, 0.01537258, 0.0153728, 0.01537347, 0.01537409, 0.01537499, 0.01537575, 0.01537568, 0.01534384, 0.01519032, 0.01486535, 0.01442537, 0.01327279, 0.01271168, 0.01211584, 0.01167756, 0.01146607, 0.01124909", \
                        "0.015373, 0.01537321, 0.01537342, 0.01537407, 0.01537468, 0.0153756, 0.01537643, 0.01537786, 0.01537705, 0.0153529, 0.01526311, 0.0150756, 0.01403933, 0.01325947, 0.01251108, 0.01194818, 0.01166553, 0.01138743", \
                        "0.01537322, 0.01537342, 0.0153736, 0.0153742, 0.01537476, 0.01537562, 0.01537642, 0.01537785, 0.01537958, 0.01537744, 0.01535781, 0.01529761, 0.01469126, 0.0138275, 0.01288591, 0.0122112, 0.01186656, 0.01152392", \
                        "0.01537341, 0.01537358, 0.01537375, 0.0153743, 0.01537481, 0.01537561, 0.01537635, 0.01537771, 0.01537958, 0.01538066, 0.0153776, 0.015361, 0.01506705, 0.01438644, 0.01324596, 0.012466, 0.01206341, 0.01165369", \
                        "0.0153734, 0.01537356, 0.01537371, 0.01537421, 0.01537468, 0.01537542, 0.01537611, 0.01537739, 0.01537919, 0.01538068, 0.01538115, 0.01537749, 0.01524814, 0.01480122, 0.01361579, 0.01271258, 0.01225595, 0.01178626" \
                    );
                }
                receiver_capacitance2_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01654158, 0.0160525, 0.01561258, 0.01460141, 0.01394944, 0.01326978, 0.01283559, 0.01231669, 0.01189485, 0.01167567, 0.01154022, 0.01144906, 0.01128868, 0.01121237, 0.01113574, 0.01108414, 0.01105962, 0.01103591", \
                        "0.01735318, 0.01724517, 0.01711393, 0.01651573, 0.01571352, 0.01454673, 0.01386926, 0.0130862, 0.01243584, 0.01208763, 0.01187193, 0.01172574, 0.01146686, 0.01133909, 0.01121335, 0.01112667, 0.01108528, 0.0110451", \
                        "0.01705817, 0.01703329, 0.01700253, 0.01685765, 0.01661431, 0.01595239, 0.01508023, 0.0138306, 0.01296433, 0.01249971, 0.01220865, 0.01200965, 0.01165514, 0.01147852, 0.01130353, 0.01118219, 0.01112405, 0.01106748", \
                        "0.01643238, 0.01645443, 0.01647007, 0.016491, 0.01648463, 0.0164368, 0.01632742, 0.01578308, 0.01429704, 0.01342372, 0.0129663, 0.01265475, 0.01208752, 0.01180342, 0.01152143, 0.01132175, 0.01122546, 0.01113144", \
                        "0.01599515, 0.01604114, 0.01607877, 0.01616081, 0.01620577, 0.01623761, 0.01624196, 0.0161771, 0.01565795, 0.01463188, 0.01375896, 0.01328495, 0.01251479, 0.0121281, 0.01174097, 0.01146503, 0.01133129, 0.01120024", \
                        "0.01544694, 0.01551308, 0.0155668, 0.015692, 0.01577819, 0.01587543, 0.01593778, 0.0160109, 0.01604267, 0.01596841, 0.0156904, 0.01518117, 0.01350176, 0.01285673, 0.01223518, 0.01179456, 0.01157707, 0.01136254", \
                        "0.0150256, 0.01512829, 0.0152114, 0.01539716, 0.0155133, 0.01563337, 0.01571399, 0.0158199, 0.01591453, 0.01595928, 0.01596051, 0.0158859, 0.01487363, 0.01363317, 0.0127193, 0.01211503, 0.01181727, 0.01152442", \
                        "0.01422992, 0.01439377, 0.01452963, 0.01484285, 0.01504359, 0.01524955, 0.01538025, 0.01553815, 0.01567472, 0.01575583, 0.01581117, 0.01585114, 0.01587339, 0.01556074, 0.01399552, 0.0128322, 0.01236006, 0.01188819", \
                        "0.01361029, 0.01380678, 0.01397425, 0.01437477, 0.01464102, 0.01492106, 0.01510193, 0.01532209, 0.01550823, 0.01561217, 0.015681, 0.01573144, 0.01583138, 0.01585461, 0.01536266, 0.01361113, 0.01288629, 0.01224508", \
                        "0.01305787, 0.01326757, 0.01345225, 0.01391365, 0.01423427, 0.01458194, 0.01481165, 0.01509606, 0.01533941, 0.01547433, 0.01556118, 0.01562282, 0.0157443, 0.01581243, 0.01579827, 0.01482601, 0.01354954, 0.01264688", \
                        "0.01263502, 0.01284226, 0.01303012, 0.01352093, 0.0138774, 0.0142764, 0.01454625, 0.01488649, 0.01518228, 0.01534755, 0.01545365, 0.0155281, 0.01567017, 0.01574979, 0.01582861, 0.01552902, 0.01446943, 0.01304556", \
                        "0.01231082, 0.01249834, 0.01268563, 0.01318479, 0.01356279, 0.01399931, 0.01430169, 0.01469012, 0.01503349, 0.0152273, 0.01535218, 0.01543969, 0.01560428, 0.01569361, 0.01579437, 0.01576517, 0.01520276, 0.01349089", \
                        "0.01213119, 0.0122391, 0.01239283, 0.01289603, 0.01328454, 0.01374729, 0.01407553, 0.01450522, 0.01489162, 0.0151121, 0.01525489, 0.01535515, 0.01554291, 0.01564272, 0.01575452, 0.01581601, 0.01558648, 0.01407902", \
                        "0.01202529, 0.0120394, 0.01206802, 0.01234709, 0.0127552, 0.01324734, 0.01361455, 0.01411661, 0.0145867, 0.01486187, 0.01504249, 0.0151703, 0.01541047, 0.0155362, 0.01567127, 0.01578016, 0.01580704, 0.01525518", \
                        "0.01201151, 0.01201334, 0.01201719, 0.01207603, 0.012317, 0.01283952, 0.01322481, 0.01377352, 0.01430833, 0.01462972, 0.01484367, 0.01499636, 0.01528572, 0.01543754, 0.0155978, 0.01572356, 0.0157909, 0.01569816", \
                        "0.01200723, 0.01200774, 0.01200849, 0.01201893, 0.01208381, 0.01248468, 0.01289332, 0.01346951, 0.01405311, 0.01441323, 0.01465642, 0.01483153, 0.01516652, 0.0153435, 0.0155296, 0.01567177, 0.01574997, 0.01579761", \
                        "0.01200453, 0.01200484, 0.01200519, 0.01200762, 0.01202213, 0.01219038, 0.01260107, 0.013199, 0.01381829, 0.01421047, 0.01447919, 0.01467444, 0.01505166, 0.01525262, 0.01546428, 0.01562374, 0.0157096, 0.01579801" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.01179234, 0.01325339, 0.01471512, 0.01943676, 0.02414655, 0.03173951, 0.03933167, 0.05451203, 0.07899086, 0.1034708, 0.1279505, 0.1524293, 0.2313837, 0.3103394, 0.468246, 0.7229119, 0.9775748, 1.486903", \
                        "0.0117924, 0.01325296, 0.01471344, 0.01943226, 0.02414784, 0.03176298, 0.03935596, 0.05452837, 0.07901166, 0.1034906, 0.1279681, 0.1524457, 0.2314013, 0.310356, 0.4682633, 0.7229289, 0.9775918, 1.48692", \
                        "0.01179146, 0.01325202, 0.01471639, 0.01943085, 0.02414313, 0.03174834, 0.03937816, 0.0545572, 0.07903126, 0.1035111, 0.1279848, 0.1524674, 0.2314181, 0.3103743, 0.4682808, 0.7229462, 0.9776089, 1.486937", \
                        "0.01371869, 0.01484697, 0.01602385, 0.02003336, 0.02429001, 0.03174661, 0.03935219, 0.05454752, 0.07908703, 0.1035592, 0.1280327, 0.1525064, 0.2314617, 0.3104178, 0.4683215, 0.7229866, 0.9776475, 1.486976", \
                        "0.01694887, 0.01785441, 0.01882657, 0.02230931, 0.02611398, 0.03271175, 0.03967307, 0.05454642, 0.0790569, 0.1036197, 0.1280881, 0.152558, 0.2315119, 0.3104611, 0.4683651, 0.7230279, 0.9776893, 1.487014", \
                        "0.0227287, 0.02420023, 0.02559799, 0.02969818, 0.03261491, 0.03799558, 0.0439309, 0.05686335, 0.07948884, 0.1035762, 0.1280774, 0.1526991, 0.2316302, 0.3105561, 0.4684684, 0.7231254, 0.9777823, 1.487105", \
                        "0.02745377, 0.02917154, 0.03077913, 0.03546506, 0.03960399, 0.04522974, 0.05027684, 0.06174804, 0.08250334, 0.1049048, 0.1283445, 0.1525869, 0.2317685, 0.3107053, 0.4685598, 0.7232242, 0.9778844, 1.487207", \
                        "0.03685027, 0.03910333, 0.0412065, 0.0472158, 0.05244248, 0.05981795, 0.06631907, 0.07760979, 0.09475823, 0.114137, 0.1349823, 0.1568578, 0.2319235, 0.3106661, 0.4688485, 0.7234488, 0.9780913, 1.487433", \
                        "0.04462877, 0.04735672, 0.04992421, 0.05722933, 0.06351318, 0.07227096, 0.07988832, 0.09314169, 0.1110567, 0.1280184, 0.1466755, 0.1665895, 0.2364128, 0.3115201, 0.4691783, 0.7237592, 0.9783177, 1.48768", \
                        "0.05228088, 0.05549337, 0.05851705, 0.06715661, 0.0745846, 0.08489608, 0.09382485, 0.1090761, 0.1296073, 0.1471853, 0.1638526, 0.1818271, 0.2463073, 0.3170954, 0.4689043, 0.72408, 0.9785612, 1.487971", \
                        "0.059096, 0.06268811, 0.06608246, 0.07588862, 0.08436595, 0.09612467, 0.1062671, 0.1234949, 0.1463535, 0.1658636, 0.1833319, 0.1997959, 0.2595819, 0.3264008, 0.4720328, 0.7237857, 0.9789672, 1.488242", \
                        "0.0653677, 0.06928334, 0.07299341, 0.08378445, 0.09316316, 0.1062559, 0.1175882, 0.1367298, 0.1619024, 0.1831327, 0.2020704, 0.2194227, 0.2752897, 0.3385043, 0.4783983, 0.7247699, 0.9792596, 1.488571", \
                        "0.0712717, 0.07545416, 0.07944419, 0.09106682, 0.1012882, 0.1155829, 0.1279709, 0.1489942, 0.1764494, 0.1994525, 0.2197226, 0.2382015, 0.2927748, 0.3528376, 0.4871468, 0.7260607, 0.9795192, 1.488648", \
                        "0.08409132, 0.08872939, 0.09319329, 0.106368, 0.1181031, 0.1348069, 0.1494229, 0.1743011, 0.2067917, 0.2336792, 0.2571441, 0.2783076, 0.3372382, 0.3915305, 0.5145368, 0.7390947, 0.9812618, 1.489814", \
                        "0.09622949, 0.1012154, 0.1060031, 0.1203404, 0.1332704, 0.1518379, 0.1683045, 0.196596, 0.2336432, 0.2642988, 0.2908627, 0.31459, 0.380001, 0.4355015, 0.5491571, 0.7607159, 0.9926192, 1.490545", \
                        "0.1079864, 0.1132346, 0.1182796, 0.1334957, 0.147389, 0.1675176, 0.1855065, 0.2167232, 0.2579781, 0.2921512, 0.3216915, 0.3480258, 0.4197686, 0.4797747, 0.5889947, 0.7887563, 1.01089, 1.491857", \
                        "0.1195002, 0.1249542, 0.1302263, 0.146187, 0.1608185, 0.1822348, 0.201525, 0.2352623, 0.2803482, 0.317798, 0.3501519, 0.3789155, 0.4568529, 0.5215948, 0.6321658, 0.821699, 1.034711, 1.501468" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
