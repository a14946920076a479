/* elt_inv_x4_perimeter_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x4_perimeter_tt") {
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.0167788; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, +0.000% fall */
            capacitance : 0.01368198;
            fall_capacitance : 0.01368188;
            rise_capacitance : 0.01368198;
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
                        "0.006657956, 0.006968942, 0.007259211, 0.008089134, 0.008755752, 0.009730253, 0.01068104, 0.01254475, 0.01550337, 0.01842463, 0.02135586, 0.024283, 0.03370763, 0.04312346, 0.06194511, 0.09229182, 0.122635, 0.1833185", \
                        "0.007646569, 0.008060248, 0.008446867, 0.009553619, 0.01050745, 0.01183789, 0.01299799, 0.0149527, 0.01791393, 0.02085276, 0.02378063, 0.02670264, 0.0361005, 0.04551757, 0.06434033, 0.09468802, 0.1250317, 0.1857157", \
                        "0.008271182, 0.00877074, 0.009238431, 0.01057895, 0.0117351, 0.0133456, 0.01474579, 0.0171528, 0.02034588, 0.02328162, 0.02620823, 0.02912997, 0.03850094, 0.04791705, 0.06673911, 0.09708605, 0.1274299, 0.1881141", \
                        "0.008998637, 0.009661952, 0.01028355, 0.01207066, 0.01361607, 0.0157686, 0.0176365, 0.0208308, 0.02507931, 0.02867305, 0.03184931, 0.03476233, 0.04415633, 0.05354545, 0.07228168, 0.1026232, 0.132965, 0.1936466", \
                        "0.009173784, 0.009972881, 0.01072258, 0.01288121, 0.01475027, 0.01735839, 0.01962139, 0.02348465, 0.02860089, 0.03291019, 0.03670651, 0.04014227, 0.04980665, 0.05918272, 0.07783915, 0.1081704, 0.1385078, 0.1991848", \
                        "0.00847435, 0.009537471, 0.01053487, 0.01340612, 0.01589403, 0.01937226, 0.02239206, 0.02754553, 0.03434822, 0.04004485, 0.0450405, 0.0495444, 0.06191635, 0.07223843, 0.09096369, 0.1209995, 0.1513166, 0.2119723", \
                        "0.006885909, 0.0081766, 0.00938563, 0.01286254, 0.01587532, 0.02008311, 0.02373786, 0.02997699, 0.03820165, 0.04507645, 0.05108799, 0.05649735, 0.07130339, 0.08360657, 0.1040584, 0.1342167, 0.164435, 0.2247896", \
                        "0.001406544, 0.003144185, 0.004771064, 0.009441161, 0.0134794, 0.01910874, 0.02399416, 0.03232474, 0.0432937, 0.05243972, 0.06042434, 0.06758578, 0.08710074, 0.1032277, 0.1298925, 0.1643483, 0.194533, 0.2549029", \
                        "-0.005539454, -0.003417049, -0.001431702, 0.004262195, 0.00918008, 0.01602797, 0.02196217, 0.03206825, 0.04535767, 0.05642493, 0.0660767, 0.07472054, 0.0982201, 0.1175807, 0.149479, 0.1905435, 0.2245366, 0.285009", \
                        "-0.01461677, -0.01210543, -0.009755969, -0.003015976, 0.002801586, 0.01089834, 0.01791009, 0.02983618, 0.04549322, 0.05851886, 0.06986229, 0.08001595, 0.107574, 0.1302218, 0.1674263, 0.2151779, 0.254605, 0.3198631", \
                        "-0.02445508, -0.02159415, -0.01891861, -0.01123745, -0.004608318, 0.00461881, 0.01260611, 0.02618366, 0.04399533, 0.05879161, 0.07166976, 0.08319221, 0.1144127, 0.1400238, 0.1820351, 0.2358114, 0.2800992, 0.3531979", \
                        "-0.03482682, -0.03165294, -0.02867809, -0.02014074, -0.01276404, -0.002497795, 0.006392228, 0.02149656, 0.04129613, 0.0577336, 0.07202992, 0.08480762, 0.1194147, 0.1477768, 0.1942095, 0.2535093, 0.3023012, 0.3826789", \
                        "-0.04560148, -0.04213597, -0.03888754, -0.02956025, -0.02149367, -0.01025737, -0.0005271177, 0.01600968, 0.03767622, 0.05564797, 0.0712726, 0.08523181, 0.123003, 0.1539237, 0.2044856, 0.2689788, 0.3219512, 0.4090888", \
                        "-0.07152018, -0.06746665, -0.0636628, -0.05270338, -0.04320843, -0.02995482, -0.01846492, 0.001074279, 0.02667641, 0.04790707, 0.06633391, 0.08279545, 0.1272618, 0.1635873, 0.2228758, 0.2982728, 0.3600397, 0.4614081", \
                        "-0.0984936, -0.09393163, -0.08964775, -0.07727098, -0.06651223, -0.05147441, -0.0384174, -0.01618089, 0.01298236, 0.03714803, 0.05812395, 0.07685018, 0.1273841, 0.1686157, 0.2357944, 0.3210589, 0.3907476, 0.5049043", \
                        "-0.1261901, -0.1211857, -0.1164734, -0.1028324, -0.09094847, -0.07429486, -0.05981285, -0.03511202, -0.002700351, 0.0241855, 0.04752079, 0.0683525, 0.1244887, 0.170258, 0.2447143, 0.3390769, 0.4160997, 0.5420554", \
                        "-0.154425, -0.1490153, -0.1439208, -0.1291388, -0.1162244, -0.09809583, -0.08230684, -0.05533433, -0.01989192, 0.00952933, 0.03506107, 0.05785804, 0.1192631, 0.169278, 0.2505683, 0.3534422, 0.4373298, 0.5743132" \
                    );
                }
                cell_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01961526, 0.02085696, 0.02208654, 0.02597734, 0.02979217, 0.03582018, 0.04173205, 0.05330722, 0.07151721, 0.08938832, 0.1070587, 0.1246028, 0.1807312, 0.2365247, 0.3477321, 0.5267135, 0.7055382, 1.063037", \
                        "0.02235104, 0.02353152, 0.0247037, 0.0284398, 0.03212452, 0.03797429, 0.04377182, 0.05521145, 0.07336234, 0.09126391, 0.1089959, 0.1266077, 0.182937, 0.238875, 0.3502645, 0.5293976, 0.7083033, 1.065886", \
                        "0.02530278, 0.02644557, 0.02758377, 0.03122491, 0.03483141, 0.0405913, 0.04627811, 0.0575967, 0.07564015, 0.09350422, 0.1112356, 0.1288663, 0.1852887, 0.2413198, 0.3528444, 0.5321036, 0.7110807, 1.068741", \
                        "0.0324058, 0.03348545, 0.0345683, 0.03806406, 0.04155722, 0.04716871, 0.05275927, 0.06387649, 0.08166448, 0.09940147, 0.1170644, 0.1346611, 0.191112, 0.2472349, 0.3589456, 0.5384164, 0.7175276, 1.075342", \
                        "0.03824765, 0.03973608, 0.04114459, 0.04514585, 0.04855338, 0.05406355, 0.05957307, 0.0705711, 0.08824126, 0.1058063, 0.1233912, 0.1409354, 0.1973052, 0.2534339, 0.3652183, 0.5448222, 0.7240303, 1.08197", \
                        "0.04948354, 0.05143224, 0.05327081, 0.0586228, 0.06333367, 0.0700225, 0.07577374, 0.08657334, 0.1040211, 0.1214667, 0.138888, 0.156196, 0.2123547, 0.2683786, 0.3801473, 0.5598605, 0.7392035, 1.097343", \
                        "0.05909374, 0.06144203, 0.06365502, 0.07008501, 0.07572525, 0.08370503, 0.09073173, 0.102901, 0.1201816, 0.1375117, 0.154843, 0.1721784, 0.227924, 0.2838409, 0.3954927, 0.5751895, 0.7545775, 1.11283", \
                        "0.07796311, 0.0810701, 0.08400027, 0.092514, 0.09997572, 0.1105063, 0.1197417, 0.1356801, 0.1570378, 0.1751036, 0.1922772, 0.2094797, 0.265032, 0.3206202, 0.4316931, 0.6112049, 0.7905478, 1.148861", \
                        "0.09446783, 0.09815648, 0.1016487, 0.1118368, 0.1207944, 0.1334554, 0.1445615, 0.1637042, 0.1892489, 0.2108264, 0.2298807, 0.2472128, 0.3025122, 0.3579474, 0.4685189, 0.6477457, 0.8269966, 1.185227", \
                        "0.1120418, 0.1162594, 0.1202625, 0.1320018, 0.1423845, 0.1571251, 0.1700946, 0.1924625, 0.222287, 0.2474101, 0.2695098, 0.289482, 0.3460223, 0.4012603, 0.5119626, 0.6903026, 0.8693664, 1.22744", \
                        "0.128736, 0.1333774, 0.1377926, 0.1508048, 0.1623778, 0.178884, 0.1934606, 0.218678, 0.2523342, 0.2806724, 0.3055573, 0.3280011, 0.3896892, 0.4447975, 0.5552529, 0.7337251, 0.9119227, 1.269853", \
                        "0.1448681, 0.1498653, 0.1546292, 0.168716, 0.1813001, 0.1993371, 0.2153314, 0.243088, 0.2802251, 0.3115049, 0.3389617, 0.3636972, 0.4315152, 0.4884586, 0.598722, 0.775966, 0.9546795, 1.312471", \
                        "0.160602, 0.1659111, 0.1709792, 0.1859958, 0.1994689, 0.2188465, 0.2360954, 0.2661462, 0.3064687, 0.340487, 0.3703296, 0.3972079, 0.4707879, 0.5319381, 0.6422953, 0.8203232, 0.9976973, 1.355291", \
                        "0.1958498, 0.2017564, 0.2074075, 0.2242167, 0.2393788, 0.2613505, 0.281049, 0.315622, 0.3624018, 0.4020314, 0.4368692, 0.4682398, 0.5539564, 0.6249512, 0.7429873, 0.9206289, 1.098602, 1.454319", \
                        "0.230137, 0.2365357, 0.242661, 0.2609367, 0.2774841, 0.3015552, 0.323252, 0.3615899, 0.4138338, 0.458352, 0.4975846, 0.532936, 0.6296024, 0.7095398, 0.8415809, 1.021213, 1.198938, 1.55355", \
                        "0.2637814, 0.2706023, 0.2771339, 0.2966607, 0.3143906, 0.340253, 0.3636471, 0.4051837, 0.4621783, 0.5109969, 0.5541522, 0.5931208, 0.6997784, 0.7879072, 0.9332567, 1.122013, 1.299434, 1.655135", \
                        "0.2969606, 0.3041504, 0.3110448, 0.3316783, 0.350438, 0.3778736, 0.4027555, 0.4470798, 0.5082556, 0.5609046, 0.607593, 0.6498535, 0.7656965, 0.8615153, 1.019341, 1.222408, 1.40014, 1.755505" \
                    );
                }
                fall_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.002863907, 0.00302016, 0.003153568, 0.003657289, 0.004230327, 0.005232973, 0.006295138, 0.008554649, 0.01235518, 0.01616345, 0.01996338, 0.02376232, 0.03601217, 0.04826378, 0.07276681, 0.1122831, 0.1517987, 0.2308308", \
                        "0.003739722, 0.003997833, 0.004243322, 0.004975863, 0.005635033, 0.006473597, 0.007337952, 0.009251181, 0.01262577, 0.01621128, 0.01996213, 0.02376204, 0.03603139, 0.04827881, 0.0727796, 0.1122951, 0.1518093, 0.2308406", \
                        "0.004593127, 0.004891021, 0.005173853, 0.006011896, 0.006764376, 0.007859728, 0.008844154, 0.01050085, 0.01351881, 0.01681352, 0.02028621, 0.02387805, 0.0360543, 0.04829357, 0.07279501, 0.1123032, 0.1518208, 0.2308506", \
                        "0.006428133, 0.00680647, 0.00716466, 0.008213455, 0.009146348, 0.01049214, 0.01170216, 0.01384312, 0.01673972, 0.01945157, 0.02242281, 0.02557895, 0.03657357, 0.04832931, 0.07283813, 0.1123424, 0.1518506, 0.2308734", \
                        "0.008108285, 0.008559259, 0.008983551, 0.01021861, 0.01131055, 0.01286893, 0.01426689, 0.01673124, 0.02011449, 0.02304328, 0.02563666, 0.0284131, 0.03838306, 0.0493186, 0.07290267, 0.1123865, 0.1518691, 0.2309035", \
                        "0.01160031, 0.0121979, 0.0127572, 0.01436783, 0.01577396, 0.01776206, 0.01952413, 0.02260974, 0.02682489, 0.03045717, 0.03370275, 0.03667243, 0.04521218, 0.05451656, 0.07541359, 0.1127803, 0.1519739, 0.2309815", \
                        "0.01478341, 0.01550146, 0.01617558, 0.01810525, 0.01978136, 0.02214147, 0.02421498, 0.02782646, 0.0327337, 0.03695206, 0.04071882, 0.04415781, 0.05376667, 0.06209908, 0.08075831, 0.115148, 0.1524404, 0.2311028", \
                        "0.0214808, 0.02243821, 0.02332966, 0.0258738, 0.02806915, 0.03114094, 0.0338229, 0.03846161, 0.04470391, 0.05004019, 0.05478214, 0.0591079, 0.07115384, 0.08136746, 0.09863847, 0.1275853, 0.1604746, 0.2327767", \
                        "0.02765341, 0.02881124, 0.0298885, 0.0329521, 0.03558354, 0.03925314, 0.04245365, 0.04795271, 0.05531921, 0.06158194, 0.06713997, 0.0722037, 0.08627253, 0.09816274, 0.1182365, 0.1453617, 0.1744854, 0.2407742", \
                        "0.0343625, 0.03572026, 0.0369799, 0.04058008, 0.04366626, 0.04794679, 0.05165807, 0.05803066, 0.06653304, 0.07373303, 0.0801201, 0.08592387, 0.1020044, 0.1155772, 0.1384368, 0.1686502, 0.1951334, 0.2552699", \
                        "0.04075781, 0.04229831, 0.0437279, 0.04781123, 0.05129821, 0.05614177, 0.0603326, 0.06749151, 0.07700431, 0.08505785, 0.09216925, 0.0986237, 0.1165165, 0.1315967, 0.1569283, 0.1903174, 0.2185889, 0.2735575", \
                        "0.04691898, 0.04861812, 0.05021089, 0.05473861, 0.05861079, 0.06397119, 0.06859617, 0.07649215, 0.08695202, 0.09577743, 0.1035614, 0.1106314, 0.1301598, 0.1465766, 0.1741984, 0.21052, 0.2411416, 0.2947437", \
                        "0.05288368, 0.05474549, 0.05648091, 0.06142491, 0.06565323, 0.07150625, 0.07655098, 0.08512883, 0.09647034, 0.1060265, 0.1144351, 0.122065, 0.1431244, 0.160817, 0.1905098, 0.229515, 0.2623701, 0.3178988", \
                        "0.06611125, 0.06827762, 0.07031574, 0.07612476, 0.08112586, 0.08802554, 0.09396268, 0.1040254, 0.117247, 0.1283047, 0.1380521, 0.1468475, 0.171075, 0.1913889, 0.22544, 0.2700633, 0.3075707, 0.370663", \
                        "0.07878446, 0.08123033, 0.08351326, 0.09009147, 0.09578064, 0.1036327, 0.1104037, 0.1218258, 0.1367642, 0.1492336, 0.1601769, 0.1700231, 0.1971011, 0.2197672, 0.257656, 0.3072828, 0.3489245, 0.418847", \
                        "0.09108926, 0.09373496, 0.0962455, 0.1035342, 0.1098323, 0.1185821, 0.1261112, 0.1388106, 0.1553957, 0.1691679, 0.1811954, 0.1920228, 0.2217483, 0.2465369, 0.2879825, 0.3421316, 0.3875374, 0.4636217", \
                        "0.1031018, 0.105962, 0.1086687, 0.1165498, 0.1234295, 0.132989, 0.1412402, 0.1551573, 0.1732849, 0.1882966, 0.2013771, 0.2131118, 0.2452598, 0.2720468, 0.3167859, 0.3751435, 0.423996, 0.5058513" \
                    );
                }
                receiver_capacitance1_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01110112, 0.01111141, 0.01112096, 0.01113676, 0.0111694, 0.01121619, 0.01125749, 0.01132736, 0.01141283, 0.01147471, 0.01152085, 0.01155628, 0.01162903, 0.01169285, 0.01171348, 0.01174587, 0.011762, 0.01177808", \
                        "0.0113756, 0.01138189, 0.01138775, 0.01140417, 0.01141736, 0.01142147, 0.01144406, 0.01148197, 0.01153036, 0.01156822, 0.01159853, 0.01164068, 0.01167776, 0.01171085, 0.01174853, 0.01177788, 0.01179297, 0.01180832", \
                        "0.01151045, 0.01151479, 0.01151887, 0.01153039, 0.0115398, 0.01155147, 0.0115421, 0.01156779, 0.01160004, 0.01162567, 0.01164687, 0.01166472, 0.01170662, 0.01173373, 0.01176624, 0.01179281, 0.01180689, 0.0118215", \
                        "0.0116609, 0.01166324, 0.01166558, 0.01167196, 0.01167725, 0.0116837, 0.01168835, 0.01169397, 0.01168712, 0.011701, 0.01171253, 0.01172245, 0.01174739, 0.01176523, 0.01178882, 0.01181005, 0.01182206, 0.01183509", \
                        "0.01173404, 0.01173543, 0.01173683, 0.01174071, 0.011744, 0.01174819, 0.0117513, 0.01175487, 0.01175621, 0.01174154, 0.01174922, 0.01175577, 0.01177237, 0.01178485, 0.01180246, 0.01181961, 0.01182989, 0.01184152", \
                        "0.01181577, 0.01181607, 0.01181885, 0.01181749, 0.01181872, 0.0118203, 0.0118215, 0.01182284, 0.01182294, 0.01182127, 0.01181848, 0.01179681, 0.01180546, 0.01181202, 0.01182197, 0.01183291, 0.01184021, 0.01184922", \
                        "0.01185535, 0.01185733, 0.01185523, 0.0118552, 0.01185523, 0.01185551, 0.0118558, 0.01185617, 0.01185532, 0.01185375, 0.01185162, 0.01184894, 0.01182358, 0.01182767, 0.01183397, 0.01184134, 0.01184664, 0.0118537", \
                        "0.01189875, 0.0118984, 0.01189804, 0.01189711, 0.01189634, 0.01189533, 0.01189451, 0.01189331, 0.01189176, 0.01189003, 0.01188817, 0.01189364, 0.01187913, 0.01187114, 0.01184992, 0.01185328, 0.01185605, 0.01186014", \
                        "0.01191929, 0.01191885, 0.01191845, 0.01191729, 0.01191635, 0.01191491, 0.01191376, 0.0119119, 0.01191223, 0.01190786, 0.01190611, 0.01190435, 0.01189855, 0.0118925, 0.01185885, 0.0118605, 0.01186196, 0.01186442", \
                        "0.0119328, 0.01193237, 0.01193195, 0.01193074, 0.01192967, 0.01192819, 0.01192691, 0.01192479, 0.01192217, 0.01192013, 0.01191841, 0.01191676, 0.01191171, 0.01190672, 0.01189671, 0.01186671, 0.01186665, 0.01186958", \
                        "0.01194128, 0.01194088, 0.01194049, 0.01193931, 0.01193826, 0.01193676, 0.01193546, 0.01193326, 0.01193049, 0.01192829, 0.01192648, 0.01192492, 0.01192029, 0.01191593, 0.01190743, 0.01189375, 0.01187008, 0.0118832", \
                        "0.01194783, 0.0119474, 0.01194702, 0.01194585, 0.0119448, 0.01194327, 0.01194191, 0.01193954, 0.01193815, 0.01193425, 0.01193237, 0.01193076, 0.0119264, 0.01192313, 0.01191496, 0.01189189, 0.01187898, 0.01189285", \
                        "0.01195315, 0.01195275, 0.01195236, 0.01195121, 0.01195016, 0.01194864, 0.01194729, 0.01194493, 0.01194188, 0.01193931, 0.01193719, 0.0119354, 0.01193105, 0.01192736, 0.01192062, 0.01191018, 0.01188815, 0.01189984", \
                        "0.01196147, 0.01196112, 0.01196078, 0.01195974, 0.01195877, 0.01195736, 0.01195608, 0.01195382, 0.0119508, 0.01194829, 0.01194618, 0.01194429, 0.01193955, 0.01193587, 0.01192955, 0.01192107, 0.01191298, 0.01191045", \
                        "0.01196666, 0.01196635, 0.01196605, 0.01196512, 0.01196426, 0.01196297, 0.01196179, 0.01195968, 0.0119568, 0.01195439, 0.01195231, 0.01195047, 0.01194571, 0.01194211, 0.01193635, 0.01192834, 0.01192135, 0.0119178", \
                        "0.01197021, 0.01196994, 0.01196966, 0.01196883, 0.01196805, 0.01196688, 0.01196579, 0.01196383, 0.01196112, 0.01195925, 0.0119568, 0.01195502, 0.01195033, 0.01194671, 0.01194119, 0.01193401, 0.01192766, 0.01192571", \
                        "0.0119728, 0.01197254, 0.0119723, 0.01197154, 0.01197083, 0.01196976, 0.01196875, 0.01196693, 0.01196438, 0.01196219, 0.01196025, 0.01195853, 0.01195396, 0.0119504, 0.01194499, 0.01193827, 0.01193249, 0.01193021" \
                    );
                }
                receiver_capacitance1_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.009049105, 0.009162404, 0.00926824, 0.009560497, 0.009788816, 0.01005984, 0.01025051, 0.01049433, 0.01070122, 0.01079226, 0.01086311, 0.01091094, 0.01099507, 0.01105519, 0.01107481, 0.01110148, 0.01111409, 0.01112624", \
                        "0.0096578, 0.00971272, 0.009767682, 0.009936033, 0.01008311, 0.01027381, 0.01041788, 0.01061386, 0.0107909, 0.01088811, 0.01094744, 0.01098628, 0.0110421, 0.01107948, 0.01111598, 0.01114089, 0.0111527, 0.0111641", \
                        "0.01010332, 0.01012539, 0.01014803, 0.01023557, 0.01032442, 0.01045235, 0.010557, 0.01070912, 0.01085547, 0.01093964, 0.01099263, 0.01102823, 0.0110678, 0.0111019, 0.0111355, 0.01115861, 0.01116961, 0.01118026", \
                        "0.01081156, 0.0107892, 0.01077335, 0.01075113, 0.01075489, 0.01078337, 0.01082031, 0.0108904, 0.01097388, 0.01102863, 0.01106581, 0.01109206, 0.01113899, 0.01115959, 0.01115989, 0.01117888, 0.01118806, 0.01119702", \
                        "0.01128258, 0.01123632, 0.01119841, 0.0111157, 0.01107263, 0.01103702, 0.01102865, 0.01103927, 0.01107215, 0.01110114, 0.01112354, 0.0111406, 0.01117364, 0.01118946, 0.01117576, 0.01119076, 0.01119814, 0.01120544", \
                        "0.01186393, 0.01179763, 0.01174379, 0.01161816, 0.01153162, 0.01143383, 0.01137091, 0.01129668, 0.01125309, 0.0112379, 0.01123282, 0.01123159, 0.01123465, 0.01123808, 0.01124077, 0.01121032, 0.01121368, 0.01121723", \
                        "0.01229959, 0.0121968, 0.01211353, 0.01192745, 0.01181098, 0.01169047, 0.01160943, 0.01150293, 0.01140706, 0.01135743, 0.01132833, 0.0113108, 0.01129274, 0.01127695, 0.01126921, 0.01126203, 0.01125508, 0.01122657", \
                        "0.01310954, 0.01294559, 0.01280962, 0.01249611, 0.01229514, 0.01208883, 0.01195782, 0.0117994, 0.01166212, 0.01158037, 0.01152439, 0.01148321, 0.01140728, 0.01136977, 0.01133346, 0.01130828, 0.01129462, 0.01127721", \
                        "0.01373544, 0.01353887, 0.0133713, 0.01297052, 0.01270408, 0.01242372, 0.01224257, 0.01202197, 0.01183524, 0.01173075, 0.01166148, 0.01161058, 0.01150771, 0.01145545, 0.01139101, 0.01134849, 0.0113268, 0.01130305", \
                        "0.01429176, 0.01408197, 0.01389722, 0.01343557, 0.01311477, 0.01276681, 0.01253687, 0.01225204, 0.01200816, 0.01187278, 0.01178552, 0.01172353, 0.01160095, 0.01153021, 0.01145082, 0.01139047, 0.01136003, 0.01132796", \
                        "0.014717, 0.01450969, 0.01432175, 0.01383165, 0.01347407, 0.01307483, 0.01280475, 0.01246656, 0.01216784, 0.01200215, 0.01189568, 0.01182091, 0.01167792, 0.0115974, 0.01150419, 0.01142953, 0.0113906, 0.01135035", \
                        "0.0150428, 0.01485523, 0.01466787, 0.01416851, 0.01379034, 0.01335358, 0.01305097, 0.01266219, 0.01231908, 0.01212415, 0.01199895, 0.01191112, 0.01174997, 0.01165564, 0.01155186, 0.01146576, 0.01141959, 0.01137125", \
                        "0.01522356, 0.01511563, 0.01496187, 0.01445847, 0.01406981, 0.01360681, 0.01327839, 0.01284834, 0.01246149, 0.01224066, 0.01209755, 0.01199983, 0.01180859, 0.01170798, 0.01159688, 0.01149952, 0.01144697, 0.01139114", \
                        "0.01533107, 0.01531691, 0.01528826, 0.01500913, 0.01460088, 0.01410853, 0.01374114, 0.01323877, 0.01276826, 0.01249276, 0.01231185, 0.0121838, 0.01194292, 0.01181663, 0.01168053, 0.01156879, 0.01150483, 0.01143401", \
                        "0.01534586, 0.01534398, 0.01534008, 0.01528113, 0.01504015, 0.01451744, 0.01413196, 0.01358297, 0.01304909, 0.01272606, 0.01251186, 0.01235894, 0.01206894, 0.0119166, 0.01175546, 0.01162849, 0.01155621, 0.01147355", \
                        "0.01535095, 0.0153504, 0.01534959, 0.01533902, 0.01527409, 0.01487318, 0.01446433, 0.01388788, 0.01330391, 0.01294349, 0.01270005, 0.01252472, 0.01218915, 0.01201168, 0.01182478, 0.01168155, 0.01160208, 0.01151009", \
                        "0.01535415, 0.01535377, 0.01535338, 0.01535082, 0.01533621, 0.01516793, 0.01475713, 0.01415893, 0.01353929, 0.01314684, 0.01287788, 0.01268242, 0.01230464, 0.01210323, 0.01189083, 0.01173039, 0.01164366, 0.01155052" \
                    );
                }
                receiver_capacitance2_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01079432, 0.01081201, 0.01082785, 0.01087018, 0.01089544, 0.01091938, 0.01093107, 0.01093704, 0.01092988, 0.01091888, 0.01090867, 0.0109, 0.01088061, 0.01087063, 0.01085651, 0.01084701, 0.01084222, 0.01083742", \
                        "0.01120625, 0.01117746, 0.01115445, 0.01110428, 0.01107428, 0.0110476, 0.0110269, 0.01099953, 0.01097097, 0.01095077, 0.0109353, 0.01092386, 0.01089661, 0.01088099, 0.01086354, 0.01085016, 0.01084334, 0.01083644", \
                        "0.01165464, 0.0115756, 0.01151218, 0.01137197, 0.01128593, 0.01120011, 0.01115104, 0.01108443, 0.01102676, 0.0109927, 0.01096929, 0.01095185, 0.01091627, 0.01089593, 0.01087341, 0.01085612, 0.01084726, 0.01083829", \
                        "0.01274486, 0.0125502, 0.01239235, 0.01203997, 0.01182171, 0.01160339, 0.0114678, 0.01130816, 0.01118049, 0.01110804, 0.01106174, 0.0110293, 0.01096782, 0.01093483, 0.01089942, 0.01087274, 0.01085921, 0.01084555", \
                        "0.0137134, 0.01345098, 0.01322688, 0.01270184, 0.01236506, 0.01202235, 0.01180722, 0.01155212, 0.01134362, 0.01123573, 0.01116398, 0.01111464, 0.01102403, 0.01097712, 0.01092814, 0.01089178, 0.01087338, 0.01085473", \
                        "0.01495764, 0.01481607, 0.01465091, 0.01404417, 0.01351265, 0.01294562, 0.01257467, 0.01212093, 0.01174097, 0.01153557, 0.0114072, 0.01132329, 0.0111609, 0.01107926, 0.01099633, 0.01093661, 0.0109069, 0.01087702", \
                        "0.01525562, 0.0152192, 0.01516824, 0.01489551, 0.01448886, 0.01378817, 0.01328131, 0.01266639, 0.01213462, 0.01184148, 0.01165627, 0.01152887, 0.01130215, 0.01118475, 0.01106645, 0.01098237, 0.01094102, 0.01089973", \
                        "0.01534332, 0.01534228, 0.01534044, 0.0153227, 0.01526941, 0.01506104, 0.01469821, 0.01383265, 0.01298554, 0.01252092, 0.01221928, 0.01200831, 0.01162029, 0.01142486, 0.01123071, 0.01108952, 0.01102061, 0.01095254", \
                        "0.01535828, 0.01535832, 0.01535833, 0.01535763, 0.0153533, 0.01532191, 0.01522879, 0.01479056, 0.0137926, 0.01314915, 0.01275106, 0.01246829, 0.01193769, 0.01166556, 0.01139512, 0.01119726, 0.0111008, 0.01100563", \
                        "0.01536605, 0.01536622, 0.01536637, 0.01536678, 0.01536692, 0.01536446, 0.01535044, 0.01522685, 0.01463844, 0.01387028, 0.01332457, 0.01296748, 0.01229229, 0.01193839, 0.01157534, 0.01132112, 0.0111932, 0.01106694", \
                        "0.01537035, 0.01537053, 0.01537071, 0.01537125, 0.01537173, 0.01537214, 0.01537071, 0.01534194, 0.01509065, 0.01454106, 0.01391947, 0.01344579, 0.01263274, 0.01220436, 0.01175861, 0.01143848, 0.01128527, 0.01112829", \
                        "0.01537233, 0.01537256, 0.01537276, 0.01537338, 0.01537395, 0.01537474, 0.0153752, 0.01536985, 0.01527638, 0.01496788, 0.01447439, 0.01395331, 0.01295839, 0.01246248, 0.01193911, 0.0115653, 0.01137654, 0.01118901", \
                        "0.01537311, 0.01537333, 0.01537356, 0.01537423, 0.01537485, 0.01537575, 0.0153765, 0.01537644, 0.01534459, 0.01519106, 0.01486608, 0.01442608, 0.01327346, 0.01271232, 0.01211644, 0.01167814, 0.01146663, 0.01124964", \
                        "0.01537376, 0.01537397, 0.01537418, 0.01537483, 0.01537544, 0.01537636, 0.01537719, 0.01537862, 0.01537781, 0.01535366, 0.01526386, 0.01507634, 0.01404003, 0.01326014, 0.0125117, 0.01194877, 0.0116661, 0.01138799", \
                        "0.01537398, 0.01537418, 0.01537436, 0.01537496, 0.01537552, 0.01537638, 0.01537718, 0.0153786, 0.01538034, 0.0153782, 0.01535856, 0.01529837, 0.01469199, 0.01382819, 0.01288656, 0.01221181, 0.01186715, 0.01152449", \
                        "0.01537417, 0.01537434, 0.01537451, 0.01537506, 0.01537557, 0.01537637, 0.01537711, 0.01537847, 0.01538034, 0.01538142, 0.01537836, 0.01536176, 0.01506779, 0.01438716, 0.01324663, 0.01246663, 0.01206401, 0.01165426", \
                        "0.01537416, 0.01537432, 0.01537447, 0.01537497, 0.01537544, 0.01537618, 0.01537687, 0.01537815, 0.01537995, 0.01538144, 0.01538191, 0.01537825, 0.01524889, 0.01480195, 0.01361648, 0.01271322, 0.01225656, 0.01178684" \
                    );
                }
                receiver_capacitance2_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01654269, 0.01605361, 0.01561367, 0.01460241, 0.01395039, 0.01327067, 0.01283643, 0.01231749, 0.01189561, 0.0116764, 0.01154092, 0.01144976, 0.01128936, 0.01121304, 0.0111364, 0.01108479, 0.01106027, 0.01103655", \
                        "0.01735423, 0.01724623, 0.01711501, 0.01651687, 0.01571471, 0.01454782, 0.01387025, 0.0130871, 0.01243667, 0.01208842, 0.01187269, 0.01172648, 0.01146757, 0.01133978, 0.01121402, 0.01112734, 0.01108594, 0.01104575", \
                        "0.01705919, 0.0170343, 0.01700355, 0.01685869, 0.01661539, 0.01595357, 0.01508145, 0.01383161, 0.01296524, 0.01250055, 0.01220946, 0.01201043, 0.01165588, 0.01147923, 0.01130421, 0.01118286, 0.01112471, 0.01106813", \
                        "0.01643336, 0.01645542, 0.01647105, 0.01649199, 0.01648562, 0.01643781, 0.01632846, 0.01578425, 0.01429824, 0.01342471, 0.01296722, 0.01265563, 0.01208832, 0.01180418, 0.01152215, 0.01132245, 0.01122614, 0.0111321", \
                        "0.0159961, 0.01604209, 0.01607972, 0.01616178, 0.01620674, 0.01623859, 0.01624295, 0.01617812, 0.01565912, 0.01463313, 0.01376005, 0.01328593, 0.01251566, 0.01212891, 0.01174173, 0.01146574, 0.01133198, 0.01120092", \
                        "0.01544785, 0.01551399, 0.01556772, 0.01569293, 0.01577913, 0.0158763, 0.01593873, 0.01601187, 0.01604366, 0.01596944, 0.01569153, 0.01518241, 0.0135028, 0.01285764, 0.012236, 0.01179532, 0.0115778, 0.01136324", \
                        "0.01502646, 0.01512916, 0.01521228, 0.01539806, 0.01551422, 0.01563431, 0.01571493, 0.01582083, 0.0159155, 0.01596025, 0.0159615, 0.01588694, 0.01487489, 0.01363426, 0.01272019, 0.01211584, 0.01181804, 0.01152515", \
                        "0.0142307, 0.01439456, 0.01453043, 0.01484368, 0.01504444, 0.01525044, 0.01538116, 0.01553907, 0.01567566, 0.01575679, 0.01581213, 0.0158521, 0.0158744, 0.01556188, 0.01399672, 0.01283312, 0.01236091, 0.01188897", \
                        "0.01361101, 0.01380751, 0.01397499, 0.01437554, 0.01464182, 0.0149219, 0.0151028, 0.01532299, 0.01550915, 0.01561311, 0.01568195, 0.0157324, 0.01583235, 0.0158556, 0.01536384, 0.01361225, 0.01288722, 0.01224591", \
                        "0.01305855, 0.01326826, 0.01345294, 0.01391438, 0.01423502, 0.01458274, 0.01481248, 0.01509692, 0.01534031, 0.01547525, 0.01556212, 0.01562376, 0.01574525, 0.01581339, 0.0157993, 0.01482727, 0.01355063, 0.01264777", \
                        "0.01263567, 0.01284291, 0.01303077, 0.01352161, 0.01387812, 0.01427715, 0.01454704, 0.01488732, 0.01518316, 0.01534846, 0.01545457, 0.01552903, 0.01567112, 0.01575075, 0.01582958, 0.01553016, 0.0144707, 0.01304652", \
                        "0.01231146, 0.01249897, 0.01268626, 0.01318544, 0.01356347, 0.01400004, 0.01430245, 0.01469092, 0.01503434, 0.01522819, 0.01535308, 0.01544061, 0.01560522, 0.01569456, 0.01579533, 0.01576621, 0.01520398, 0.01349196", \
                        "0.01213187, 0.01223974, 0.01239344, 0.01289666, 0.01328519, 0.01374799, 0.01407626, 0.014506, 0.01489246, 0.01511297, 0.01525578, 0.01535606, 0.01554385, 0.01564367, 0.01575548, 0.015817, 0.01558759, 0.01408025", \
                        "0.01202602, 0.01204011, 0.01206871, 0.01234768, 0.0127558, 0.01324798, 0.01361523, 0.01411734, 0.0145875, 0.0148627, 0.01504335, 0.01517118, 0.01541138, 0.01553713, 0.01567223, 0.01578113, 0.01580803, 0.01525638", \
                        "0.01201223, 0.01201407, 0.01201791, 0.01207671, 0.01231758, 0.01284013, 0.01322545, 0.01377421, 0.01430909, 0.01463052, 0.0148445, 0.01499721, 0.01528661, 0.01543845, 0.01559874, 0.01572451, 0.01579187, 0.01569923", \
                        "0.01200796, 0.01200846, 0.01200922, 0.01201965, 0.01208447, 0.01248523, 0.01289393, 0.01347017, 0.01405383, 0.014414, 0.01465723, 0.01483235, 0.0151674, 0.0153444, 0.01553053, 0.01567272, 0.01575093, 0.01579861", \
                        "0.01200525, 0.01200557, 0.01200592, 0.01200834, 0.01202285, 0.01219097, 0.01260165, 0.01319963, 0.01381898, 0.01421121, 0.01447996, 0.01467524, 0.01505252, 0.01525351, 0.0154652, 0.01562468, 0.01571055, 0.01579898" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.01179283, 0.0132539, 0.0147157, 0.01943729, 0.02414703, 0.03174001, 0.03933216, 0.05451252, 0.07899134, 0.1034713, 0.127951, 0.1524298, 0.2313842, 0.3103399, 0.4682465, 0.7229124, 0.9775753, 1.486904", \
                        "0.01179289, 0.01325353, 0.01471389, 0.01943276, 0.02414834, 0.03176349, 0.03935646, 0.05452889, 0.07901216, 0.1034911, 0.1279686, 0.1524462, 0.2314018, 0.3103565, 0.4682638, 0.7229294, 0.9775923, 1.486921", \
                        "0.01179198, 0.01325254, 0.01471688, 0.01943136, 0.02414365, 0.03174882, 0.03937867, 0.05455769, 0.07903176, 0.1035116, 0.1279853, 0.1524679, 0.2314186, 0.3103748, 0.4682813, 0.7229467, 0.9776094, 1.486937", \
                        "0.01371894, 0.01484728, 0.01602415, 0.0200336, 0.0242904, 0.03174713, 0.03935268, 0.05454803, 0.07908754, 0.1035597, 0.1280332, 0.1525069, 0.2314622, 0.3104183, 0.468322, 0.7229871, 0.977648, 1.486976", \
                        "0.016949, 0.0178546, 0.01882674, 0.02230959, 0.02611432, 0.03271213, 0.03967346, 0.0545469, 0.07905741, 0.1036201, 0.1280886, 0.1525585, 0.2315123, 0.3104616, 0.4683656, 0.7230284, 0.9776898, 1.487015", \
                        "0.02272909, 0.02420054, 0.02559829, 0.02969849, 0.03261507, 0.03799584, 0.04393122, 0.0568637, 0.07948926, 0.1035767, 0.1280779, 0.1526996, 0.2316307, 0.3105566, 0.4684689, 0.7231259, 0.9777828, 1.487105", \
                        "0.02745424, 0.02917195, 0.03077952, 0.03546538, 0.03960429, 0.04522988, 0.05027703, 0.06174834, 0.08250373, 0.1049052, 0.1283449, 0.1525874, 0.231769, 0.3107058, 0.4685603, 0.7232247, 0.9778849, 1.487207", \
                        "0.03685084, 0.03910371, 0.04120684, 0.04721607, 0.0524428, 0.05981815, 0.06631926, 0.07760988, 0.09475846, 0.1141373, 0.1349826, 0.1568582, 0.2319239, 0.3106666, 0.4688489, 0.7234493, 0.9780918, 1.487434", \
                        "0.04462929, 0.04735719, 0.04992467, 0.05722964, 0.06351343, 0.07227118, 0.07988846, 0.09314187, 0.1110567, 0.1280185, 0.1466758, 0.1665898, 0.2364132, 0.3115205, 0.4691788, 0.7237597, 0.9783182, 1.48768", \
                        "0.05228146, 0.0554938, 0.05851747, 0.0671569, 0.07458491, 0.0848963, 0.09382497, 0.1090763, 0.1296073, 0.1471853, 0.1638527, 0.1818272, 0.2463076, 0.3170959, 0.4689048, 0.7240805, 0.9785617, 1.487971", \
                        "0.05909667, 0.06268855, 0.06608303, 0.0758889, 0.08436619, 0.09612476, 0.1062671, 0.123495, 0.1463536, 0.1658636, 0.1833319, 0.199796, 0.2595822, 0.3264011, 0.4720332, 0.7237862, 0.9789677, 1.488243", \
                        "0.06536835, 0.06928396, 0.07299394, 0.08378477, 0.09316327, 0.106256, 0.1175883, 0.1367298, 0.1619024, 0.1831326, 0.2020704, 0.2194227, 0.2752899, 0.3385046, 0.4783986, 0.7247703, 0.9792601, 1.488572", \
                        "0.07127222, 0.07545481, 0.07944467, 0.09106716, 0.1012884, 0.1155829, 0.1279708, 0.1489942, 0.1764492, 0.1994524, 0.2197225, 0.2382015, 0.2927749, 0.3528378, 0.4871471, 0.7260611, 0.9795197, 1.488649", \
                        "0.08409196, 0.08872989, 0.09319372, 0.1063683, 0.1181031, 0.1348067, 0.1494227, 0.1743007, 0.2067913, 0.2336789, 0.2571438, 0.2783073, 0.3372381, 0.3915305, 0.514537, 0.7390951, 0.9812622, 1.489815", \
                        "0.09623009, 0.101216, 0.1060035, 0.1203406, 0.1332703, 0.1518378, 0.168304, 0.1965955, 0.2336425, 0.2642983, 0.2908622, 0.3145895, 0.3800007, 0.4355013, 0.5491571, 0.7607162, 0.9926196, 1.490546", \
                        "0.1079869, 0.113235, 0.1182798, 0.1334956, 0.1473888, 0.1675171, 0.1855059, 0.2167225, 0.2579774, 0.2921504, 0.3216908, 0.3480251, 0.4197681, 0.4797744, 0.5889945, 0.7887564, 1.01089, 1.491858", \
                        "0.1195007, 0.1249546, 0.1302266, 0.1461869, 0.1608182, 0.1822342, 0.2015243, 0.2352612, 0.2803471, 0.3177969, 0.3501508, 0.3789146, 0.456852, 0.5215942, 0.6321654, 0.821699, 1.034711, 1.501468" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
