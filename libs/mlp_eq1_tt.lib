/* mlp_eq1_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("mlp_eq1_tt") {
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
    lu_table_template ("del_19x19_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0143502, 0.0187004, 0.0230506, 0.03307803, 0.04310547, 0.0531329, 0.0762466, 0.0993603, 0.122474, 0.175753, 0.229032, 0.282311, 0.4051217, 0.5279323, 0.650743, 0.9338287, 1.216914, 1.5");
        index_2 ("0.0005, 0.00077839, 0.00105678, 0.00133517, 0.002078557, 0.002821943, 0.00356533, 0.005550427, 0.007535523, 0.00952062, 0.01482148, 0.02012234, 0.0254232, 0.03957823, 0.05373327, 0.0678883, 0.1056869, 0.1434854, 0.181284");
    }
    cell ("elt_inv_x1") {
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
            /* rise_capacitance and fall_capacitance: input charge over the ramp at input_net_transition 0.122474, total_output_net_capacitance 0.00952062 */
            capacitance : 0.003266954;
            direction : "input";
            fall_capacitance : 0.002827041;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003266954;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.181284;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.007627267, 0.008162134, 0.008612383, 0.009024207, 0.01009489, 0.01113934, 0.01216841, 0.01487786, 0.0175611, 0.02023269, 0.02734285, 0.03443617, 0.04152819, 0.0604554, 0.07937744, 0.09829709, 0.1488149, 0.1993297, 0.249845", \
                        "0.008556526, 0.009213959, 0.009810315, 0.01035947, 0.01165951, 0.01274092, 0.0137703, 0.01648291, 0.01916924, 0.02184311, 0.02895744, 0.03605577, 0.04314329, 0.0620722, 0.08099476, 0.09991471, 0.1504334, 0.2009485, 0.2514639", \
                        "0.00926496, 0.01003049, 0.01072503, 0.01136435, 0.0128755, 0.01418894, 0.01536847, 0.01809993, 0.02078588, 0.02346021, 0.03057578, 0.03767543, 0.04476839, 0.06369052, 0.08261354, 0.1015338, 0.1520524, 0.2025678, 0.2530832", \
                        "0.009825182, 0.0106885, 0.01147209, 0.01219343, 0.0138971, 0.01537511, 0.0166998, 0.01972853, 0.02241109, 0.02508395, 0.03219838, 0.03929779, 0.04639073, 0.06531841, 0.08423339, 0.1031534, 0.1536724, 0.2041874, 0.2547029", \
                        "0.01074521, 0.01180664, 0.0127713, 0.01365981, 0.01575763, 0.017574, 0.0191974, 0.02292039, 0.0260783, 0.02885088, 0.03595372, 0.04304858, 0.05013923, 0.06906468, 0.08798401, 0.1068909, 0.1574085, 0.2079224, 0.258438", \
                        "0.01132497, 0.01255873, 0.01368108, 0.01471557, 0.01715932, 0.01927393, 0.02116135, 0.02547791, 0.02912572, 0.03234816, 0.03973005, 0.04681465, 0.05389986, 0.07281806, 0.09173474, 0.1106493, 0.1611477, 0.2116608, 0.262175", \
                        "0.01167843, 0.01306698, 0.01433126, 0.01549715, 0.01825275, 0.02063772, 0.02276507, 0.0276223, 0.03171572, 0.0353241, 0.04349563, 0.05059585, 0.05767237, 0.07657893, 0.09549059, 0.1144032, 0.1648899, 0.2154001, 0.2659139", \
                        "0.01192217, 0.01362578, 0.01517766, 0.01660971, 0.01999801, 0.02293231, 0.02554945, 0.03151287, 0.03652103, 0.04092116, 0.05084011, 0.05912788, 0.06641242, 0.08527711, 0.1041685, 0.1230705, 0.1735591, 0.2240306, 0.2745389", \
                        "0.01163382, 0.013615, 0.01541977, 0.01708495, 0.02102621, 0.02444129, 0.02748659, 0.03442284, 0.04023827, 0.04533722, 0.05679727, 0.06634026, 0.0746976, 0.09401455, 0.1128759, 0.1317602, 0.1822275, 0.2327134, 0.283174", \
                        "0.01098307, 0.01321816, 0.01525293, 0.0171304, 0.02157311, 0.02542215, 0.02885522, 0.036672, 0.04321984, 0.04895404, 0.06181405, 0.07249636, 0.08183438, 0.1027895, 0.1216124, 0.1404733, 0.1909085, 0.2413808, 0.2918675", \
                        "0.008553609, 0.01131298, 0.01382293, 0.01613703, 0.02160807, 0.026345, 0.03056872, 0.04018104, 0.04822406, 0.05525727, 0.07098453, 0.08399694, 0.09533816, 0.1206978, 0.1417389, 0.1606433, 0.2109754, 0.2613993, 0.3118591", \
                        "0.005248563, 0.008474895, 0.01140757, 0.01411005, 0.02049417, 0.02601626, 0.03093731, 0.04212931, 0.05148599, 0.05966139, 0.07791358, 0.09298216, 0.1060875, 0.1353124, 0.1594915, 0.1805892, 0.2311201, 0.281475, 0.3318941", \
                        "0.001347899, 0.005000859, 0.008320102, 0.0113774, 0.01859551, 0.02483482, 0.03039206, 0.04301934, 0.05357034, 0.06278173, 0.0833262, 0.10026, 0.1149665, 0.1476991, 0.1747196, 0.198258, 0.251341, 0.3016076, 0.3519756", \
                        "-0.009152671, -0.004626033, -0.00051335, 0.003272797, 0.01220691, 0.01992242, 0.02678782, 0.04236737, 0.05536338, 0.06669847, 0.09193467, 0.1126834, 0.1306687, 0.1705689, 0.2033928, 0.2319078, 0.2954779, 0.3482261, 0.3984332", \
                        "-0.02104388, -0.01575366, -0.01094681, -0.006518909, 0.003928357, 0.01294924, 0.02097351, 0.03916944, 0.05432947, 0.06754045, 0.0969166, 0.1210309, 0.1419041, 0.1881229, 0.226049, 0.2589351, 0.3320797, 0.3924668, 0.4451197", \
                        "-0.03385286, -0.02788087, -0.02245028, -0.01744527, -0.005629965, 0.004575193, 0.01365196, 0.03422991, 0.05136573, 0.06628693, 0.09942942, 0.126608, 0.150107, 0.2020637, 0.2446226, 0.281475, 0.3632929, 0.4306998, 0.4893633", \
                        "-0.06562924, -0.0583059, -0.05163074, -0.04546937, -0.03089688, -0.0182902, -0.007066219, 0.0183856, 0.03957319, 0.05801044, 0.09889723, 0.1323605, 0.1612489, 0.2249677, 0.2770115, 0.321975, 0.4214914, 0.5032127, 0.5741508", \
                        "-0.09941494, -0.09095461, -0.08322586, -0.07608029, -0.05914046, -0.04445407, -0.03136389, -0.001641342, 0.02311568, 0.04465667, 0.09239936, 0.1314272, 0.1650863, 0.239196, 0.2996137, 0.3517252, 0.4668254, 0.5611205, 0.6428278", \
                        "-0.134489, -0.1250409, -0.1163918, -0.1083802, -0.08935179, -0.07281738, -0.05805838, -0.02449718, 0.003486279, 0.02784284, 0.0818292, 0.125927, 0.1639254, 0.2475121, 0.3155424, 0.3741647, 0.5034175, 0.6091204, 0.7005864" \
                    );
                }
                cell_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.02240857, 0.02482142, 0.02720014, 0.02955118, 0.03571569, 0.04176372, 0.04771903, 0.0633016, 0.0785785, 0.0936698, 0.1334811, 0.1729412, 0.2122387, 0.3168274, 0.4212062, 0.5254985, 0.8038285, 1.082059, 1.360261", \
                        "0.02409702, 0.02643995, 0.02875819, 0.03105608, 0.03711468, 0.04308705, 0.04898801, 0.06452772, 0.07982314, 0.09495484, 0.1348875, 0.1744469, 0.2138195, 0.3185357, 0.4229869, 0.5273254, 0.8057231, 1.083988, 1.36221", \
                        "0.02594551, 0.02824094, 0.03051763, 0.03277856, 0.03875509, 0.0446653, 0.0505249, 0.06598359, 0.08126055, 0.09639902, 0.1363904, 0.1760164, 0.2154451, 0.3202655, 0.42478, 0.5291602, 0.807621, 1.085918, 1.36416", \
                        "0.02787509, 0.0301344, 0.03237941, 0.03461221, 0.04052653, 0.04638668, 0.05220625, 0.06759982, 0.08283272, 0.09796032, 0.1379734, 0.1776398, 0.2171105, 0.3220155, 0.4265853, 0.531003, 0.8095223, 1.087851, 1.366112", \
                        "0.03248243, 0.03467846, 0.03686929, 0.03905443, 0.04486363, 0.05064035, 0.05638973, 0.07164659, 0.08679973, 0.1018628, 0.1418463, 0.1815522, 0.2210758, 0.3261173, 0.4307881, 0.5352794, 0.8139185, 1.092312, 1.370615", \
                        "0.03721326, 0.03935659, 0.04150475, 0.04365333, 0.04938463, 0.05510002, 0.06079879, 0.07595189, 0.09103051, 0.1060525, 0.1459463, 0.1856421, 0.2251829, 0.3303018, 0.435044, 0.539592, 0.8183313, 1.096784, 1.375124", \
                        "0.04148362, 0.04406714, 0.04622092, 0.04833747, 0.05400222, 0.05966776, 0.06532585, 0.0803959, 0.0954127, 0.110389, 0.1502194, 0.1898645, 0.2294005, 0.3345554, 0.4393456, 0.5439377, 0.8227607, 1.101265, 1.37964", \
                        "0.0499018, 0.05301657, 0.05588179, 0.05854977, 0.06484848, 0.07041702, 0.07599968, 0.09091907, 0.1058261, 0.120716, 0.1603891, 0.1999573, 0.2394142, 0.3445636, 0.4494075, 0.5540623, 0.8330272, 1.11163, 1.390073", \
                        "0.05739121, 0.06098825, 0.06428998, 0.06735946, 0.07470852, 0.08117958, 0.08685243, 0.101649, 0.1164691, 0.1312908, 0.1708351, 0.2103157, 0.2497457, 0.3547872, 0.4596276, 0.5643124, 0.843363, 1.122036, 1.400536", \
                        "0.06422824, 0.06826884, 0.07197436, 0.07541455, 0.08363472, 0.09085086, 0.0973649, 0.1124913, 0.127237, 0.1420013, 0.181435, 0.2208422, 0.2602159, 0.3651594, 0.4699814, 0.5746598, 0.8537566, 1.132485, 1.411026", \
                        "0.07831437, 0.08326433, 0.08780069, 0.09200733, 0.1020397, 0.1108137, 0.1187049, 0.1369105, 0.1523212, 0.1669731, 0.2061901, 0.2454529, 0.2847183, 0.3895174, 0.4941601, 0.5988031, 0.8779089, 1.156696, 1.435303", \
                        "0.09088051, 0.09661241, 0.1018698, 0.1067479, 0.1183777, 0.1285397, 0.1376641, 0.1586454, 0.1764405, 0.1921606, 0.2311994, 0.270333, 0.3095046, 0.414132, 0.5187436, 0.6232266, 0.9022567, 1.181055, 1.459682", \
                        "0.1024911, 0.1088996, 0.1147901, 0.1202615, 0.1333216, 0.1447369, 0.1549832, 0.1785095, 0.1984064, 0.2159661, 0.2563521, 0.2953738, 0.3344571, 0.4389339, 0.5434441, 0.6478834, 0.92675, 1.205529, 1.484172", \
                        "0.1270818, 0.1347571, 0.1418468, 0.14846, 0.164317, 0.1782321, 0.1907394, 0.2194612, 0.2436951, 0.2650129, 0.3130767, 0.3534416, 0.3923472, 0.4964927, 0.6007847, 0.7051286, 0.9837191, 1.262271, 1.540868", \
                        "0.1499002, 0.1585619, 0.166599, 0.1741226, 0.1922594, 0.2082572, 0.2226843, 0.2558911, 0.2839345, 0.3085823, 0.3639905, 0.4101094, 0.4505488, 0.5543926, 0.6584859, 0.762686, 1.041049, 1.319476, 1.597877", \
                        "0.1716749, 0.1811459, 0.1899631, 0.1982422, 0.2182897, 0.2360635, 0.2521493, 0.2893041, 0.3207541, 0.3484068, 0.4105138, 0.4620638, 0.5071098, 0.6125041, 0.7164049, 0.8204605, 1.098644, 1.376878, 1.655233", \
                        "0.2195254, 0.2304689, 0.2407008, 0.2503515, 0.273893, 0.2949563, 0.3141599, 0.3589117, 0.3970766, 0.4307431, 0.5064568, 0.5691949, 0.6238192, 0.7458587, 0.8504566, 0.9541871, 1.23179, 1.509786, 1.787808", \
                        "0.2654157, 0.2775108, 0.288848, 0.2995678, 0.3258214, 0.3494541, 0.3711131, 0.4219759, 0.4656843, 0.5044203, 0.5918501, 0.6643871, 0.7274999, 0.8680325, 0.9842329, 1.088428, 1.365452, 1.643052, 1.920868", \
                        "0.3101038, 0.3231587, 0.3354184, 0.3470253, 0.3755321, 0.4012883, 0.4249807, 0.4809398, 0.5293552, 0.5724606, 0.670185, 0.7514963, 0.8222671, 0.9796802, 1.109419, 1.222456, 1.499494, 1.776728, 2.054284" \
                    );
                }
                fall_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.003287629, 0.00363485, 0.004010769, 0.004407263, 0.005531784, 0.006718026, 0.007965565, 0.01142153, 0.01487791, 0.01833405, 0.02756159, 0.03679149, 0.04601678, 0.07065156, 0.09528914, 0.119925, 0.1857123, 0.2514987, 0.3172863", \
                        "0.004148146, 0.004594562, 0.004964797, 0.005280468, 0.00623272, 0.007282045, 0.008391429, 0.01153847, 0.0148786, 0.01833371, 0.02756231, 0.03678913, 0.04601656, 0.07065444, 0.09529115, 0.1199264, 0.1857135, 0.2514986, 0.3172873", \
                        "0.004807784, 0.005304646, 0.00576835, 0.006205442, 0.007196791, 0.008112413, 0.009111238, 0.01201982, 0.01514403, 0.01840661, 0.02756146, 0.03678951, 0.04601663, 0.0706593, 0.09529009, 0.1199289, 0.1857144, 0.2514988, 0.3172878", \
                        "0.005446714, 0.005988483, 0.006493348, 0.006969064, 0.008130124, 0.00913167, 0.0100216, 0.01270293, 0.01564682, 0.01875588, 0.02756285, 0.03678886, 0.04601574, 0.07065536, 0.0952967, 0.1199311, 0.185716, 0.2515007, 0.317289", \
                        "0.006847966, 0.007480945, 0.008069337, 0.008622359, 0.009968407, 0.0111757, 0.01228048, 0.01480706, 0.01736516, 0.02014765, 0.02824158, 0.03692973, 0.04601597, 0.07065527, 0.0952937, 0.1199394, 0.1857214, 0.251505, 0.3172912", \
                        "0.008160729, 0.008878616, 0.009541976, 0.01016348, 0.01167119, 0.01301989, 0.01425411, 0.01715919, 0.01961857, 0.02210007, 0.02954995, 0.03772145, 0.04634594, 0.07065497, 0.09529392, 0.1199313, 0.1857265, 0.251511, 0.3172956", \
                        "0.009401853, 0.01019885, 0.01093228, 0.0116174, 0.0132735, 0.01475009, 0.01609922, 0.01927286, 0.02202346, 0.02444184, 0.03129039, 0.03898641, 0.04720347, 0.07068966, 0.09529389, 0.119932, 0.185723, 0.2515142, 0.3173023", \
                        "0.01205944, 0.01302255, 0.01390466, 0.01472319, 0.01668964, 0.01842993, 0.02001374, 0.02372681, 0.02693889, 0.02981678, 0.03642655, 0.0431231, 0.05049282, 0.07214055, 0.09551754, 0.119932, 0.1857209, 0.2515333, 0.3173088", \
                        "0.01451654, 0.01562881, 0.01664352, 0.01758283, 0.01982736, 0.02180356, 0.02359531, 0.0277804, 0.03139324, 0.03462555, 0.04206378, 0.04841776, 0.05502715, 0.07502949, 0.0970868, 0.1203952, 0.1857242, 0.2515058, 0.3173026", \
                        "0.01683585, 0.01808273, 0.01921813, 0.02026795, 0.02276731, 0.02495969, 0.02694124, 0.0315558, 0.03552738, 0.03907742, 0.04723669, 0.05418498, 0.06041023, 0.07890299, 0.09975245, 0.1220382, 0.1857172, 0.2515157, 0.3173022", \
                        "0.02182714, 0.02334909, 0.02473072, 0.02600383, 0.02902533, 0.03166123, 0.03403436, 0.03952858, 0.0442323, 0.04842487, 0.05803725, 0.06619829, 0.07344, 0.09038298, 0.1087293, 0.1288878, 0.1879642, 0.2515934, 0.3173084", \
                        "0.02648314, 0.02824686, 0.02984389, 0.03131403, 0.03479278, 0.03781915, 0.04053637, 0.04680383, 0.05215274, 0.056907, 0.06778116, 0.07699136, 0.08515151, 0.1037861, 0.1203864, 0.1386437, 0.1936268, 0.2539685, 0.3175302", \
                        "0.03090771, 0.03288945, 0.03468205, 0.03633037, 0.04022307, 0.04360267, 0.04663127, 0.05360187, 0.05952933, 0.06479277, 0.0768032, 0.08695778, 0.0959434, 0.1164169, 0.1337651, 0.1504002, 0.201621, 0.2589711, 0.3199826", \
                        "0.04049188, 0.04292289, 0.04511997, 0.04713398, 0.05187951, 0.05597978, 0.05964263, 0.06804069, 0.07515396, 0.08144653, 0.09575549, 0.1078225, 0.1184703, 0.1426708, 0.1630735, 0.1811497, 0.2260986, 0.2772572, 0.3330304", \
                        "0.04947595, 0.05230586, 0.05485963, 0.05720374, 0.06270566, 0.0674485, 0.07167325, 0.08132448, 0.08947584, 0.09667099, 0.1129863, 0.1267116, 0.1388085, 0.1662336, 0.1893088, 0.2096957, 0.2561734, 0.3019338, 0.3530456", \
                        "0.0580338, 0.06122528, 0.06410815, 0.06674913, 0.07295151, 0.07828369, 0.08302616, 0.09382719, 0.1029171, 0.1109227, 0.1290486, 0.144259, 0.15766, 0.1879843, 0.2134512, 0.2359233, 0.2869938, 0.3309873, 0.3778291", \
                        "0.07663321, 0.08055697, 0.08411179, 0.08737453, 0.09502668, 0.1015942, 0.1074121, 0.120599, 0.1316316, 0.1413075, 0.1631127, 0.1813379, 0.1973554, 0.2335167, 0.2638056, 0.2904816, 0.3508671, 0.4017729, 0.4469122", \
                        "0.09416058, 0.09870888, 0.1028488, 0.1066533, 0.1156002, 0.1232773, 0.1300753, 0.1454168, 0.1581844, 0.1693525, 0.1943976, 0.2152623, 0.2335567, 0.2747806, 0.3092565, 0.3395537, 0.4080605, 0.4655863, 0.5164426", \
                        "0.1109835, 0.1160721, 0.120716, 0.1250117, 0.1351269, 0.1438204, 0.151515, 0.1688552, 0.1832414, 0.1957742, 0.2238022, 0.2470561, 0.2674057, 0.3131728, 0.3513939, 0.3849377, 0.4607073, 0.5242233, 0.5802436" \
                    );
                }
                receiver_capacitance1_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002652676, 0.002657887, 0.002662656, 0.002666903, 0.002682463, 0.002685479, 0.002694618, 0.002714391, 0.002729069, 0.002740213, 0.002759663, 0.002771109, 0.002778586, 0.002789798, 0.002795561, 0.002799063, 0.002803991, 0.002806394, 0.002807815", \
                        "0.002698368, 0.002702008, 0.002705285, 0.00270825, 0.002714951, 0.002720981, 0.002723274, 0.002736347, 0.002746609, 0.002754809, 0.002770069, 0.002779644, 0.002786143, 0.002796254, 0.002801621, 0.002804939, 0.002809679, 0.002812019, 0.002813413", \
                        "0.002725324, 0.002728117, 0.002730627, 0.002732875, 0.002737896, 0.002742051, 0.002745706, 0.002751135, 0.002758713, 0.002764953, 0.002777136, 0.002785199, 0.002790863, 0.002799984, 0.002804978, 0.002808117, 0.002812669, 0.002814946, 0.002816312", \
                        "0.00274336, 0.002745595, 0.002747607, 0.002749427, 0.002753551, 0.002756612, 0.002759685, 0.002763761, 0.002767656, 0.002772568, 0.002782477, 0.002789324, 0.002794282, 0.002802526, 0.002807173, 0.002810142, 0.002814512, 0.002816726, 0.002818062", \
                        "0.002768888, 0.002770366, 0.002771699, 0.002772904, 0.002775653, 0.00277787, 0.002779547, 0.002784179, 0.002785219, 0.002784617, 0.00279265, 0.002796072, 0.002799787, 0.002806374, 0.002810324, 0.002812939, 0.002822878, 0.002818989, 0.00282026", \
                        "0.002783853, 0.002784891, 0.002785841, 0.002786711, 0.002788706, 0.002790325, 0.002791611, 0.002797576, 0.002796305, 0.002797157, 0.002797137, 0.002800746, 0.002803607, 0.002808943, 0.002812318, 0.002814625, 0.002818247, 0.002820188, 0.002821396", \
                        "0.002793835, 0.002794594, 0.002795294, 0.002796128, 0.00279744, 0.002798675, 0.002799709, 0.002801516, 0.002804691, 0.002804256, 0.002805777, 0.002804247, 0.002806508, 0.002820301, 0.002813789, 0.002815831, 0.002819134, 0.002820952, 0.002822099", \
                        "0.00280791, 0.002808303, 0.002808674, 0.002809024, 0.002809858, 0.002810551, 0.002811141, 0.002812324, 0.002812976, 0.002813412, 0.002813394, 0.002813076, 0.002811201, 0.002814499, 0.002816215, 0.002817773, 0.002820456, 0.002822021, 0.002823041", \
                        "0.002816155, 0.002816341, 0.002816521, 0.002817138, 0.002817173, 0.002817579, 0.002817931, 0.002818657, 0.002819079, 0.002819272, 0.002820043, 0.002819509, 0.002819713, 0.002816376, 0.002817926, 0.002819134, 0.00282133, 0.002824302, 0.002823587", \
                        "0.002821623, 0.002821918, 0.002821771, 0.002821853, 0.00282208, 0.002822303, 0.002822502, 0.002822922, 0.002823164, 0.002823282, 0.002823155, 0.002823412, 0.002823257, 0.002818051, 0.002819232, 0.002820182, 0.002821991, 0.002823159, 0.002823967", \
                        "0.002829265, 0.002829208, 0.002829165, 0.002829129, 0.002829068, 0.002829039, 0.002829035, 0.002829052, 0.002829051, 0.002829079, 0.002828813, 0.00282871, 0.002828366, 0.00282637, 0.002821354, 0.002821927, 0.002823111, 0.002823952, 0.002824571", \
                        "0.002833668, 0.002833558, 0.002833462, 0.002833377, 0.002833189, 0.002833046, 0.00283293, 0.002832727, 0.002832582, 0.002832449, 0.002832052, 0.002831691, 0.002831228, 0.002829703, 0.002829301, 0.002822924, 0.002823924, 0.002824533, 0.002825008", \
                        "0.002836554, 0.002836421, 0.0028363, 0.002836192, 0.002836272, 0.002835737, 0.002835564, 0.002835836, 0.002834984, 0.002834803, 0.002834336, 0.002834031, 0.002833481, 0.002832141, 0.002831061, 0.002825837, 0.00282456, 0.002825, 0.002825363", \
                        "0.00284076, 0.002840377, 0.002840242, 0.002840505, 0.002839814, 0.002839556, 0.002839331, 0.002838847, 0.00283847, 0.002838196, 0.002837586, 0.002837172, 0.002836793, 0.002837963, 0.00283456, 0.002834078, 0.002827912, 0.002825822, 0.002826009", \
                        "0.002842901, 0.002842751, 0.00284261, 0.002842482, 0.002842158, 0.002841988, 0.00284161, 0.002841031, 0.002840605, 0.002840275, 0.002839566, 0.002839048, 0.002838689, 0.002837645, 0.00283696, 0.002835961, 0.002830931, 0.002828825, 0.002826629", \
                        "0.002844815, 0.00284454, 0.0028444, 0.002844265, 0.002843937, 0.002843644, 0.002843378, 0.002842775, 0.002842287, 0.002841868, 0.00284099, 0.002840467, 0.002840018, 0.002839043, 0.002838336, 0.002837348, 0.002835415, 0.002830705, 0.002829327", \
                        "0.002847187, 0.002847056, 0.002846931, 0.002846812, 0.002846511, 0.002846237, 0.002845985, 0.002845841, 0.002844895, 0.002844459, 0.002843554, 0.002842852, 0.002842341, 0.002841176, 0.002840424, 0.002839972, 0.002838274, 0.002836652, 0.002833523", \
                        "0.002848582, 0.002848469, 0.00284836, 0.002848255, 0.002848279, 0.002847741, 0.002847512, 0.002846959, 0.002846484, 0.002846075, 0.002845162, 0.002844466, 0.002843909, 0.002842797, 0.002841889, 0.002841287, 0.002839835, 0.002836404, 0.002838469", \
                        "0.002849473, 0.002849374, 0.002849278, 0.002849185, 0.002848948, 0.002848726, 0.002848517, 0.002848011, 0.00284757, 0.002847176, 0.00284631, 0.00284559, 0.002845017, 0.002843908, 0.002843092, 0.002842357, 0.002840918, 0.002839757, 0.00283918" \
                    );
                }
                receiver_capacitance1_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.002254302, 0.002298572, 0.002336488, 0.002369003, 0.002435701, 0.002482233, 0.002515997, 0.002572942, 0.00260225, 0.002621111, 0.002647546, 0.002658217, 0.002666166, 0.002677002, 0.002682129, 0.002685113, 0.002689156, 0.002691064, 0.002692175", \
                        "0.002332663, 0.002363731, 0.002391638, 0.002416454, 0.002469718, 0.002508643, 0.002537749, 0.002587316, 0.002615375, 0.002633017, 0.002658064, 0.002669541, 0.002674016, 0.002684357, 0.002689263, 0.002692123, 0.002696001, 0.002697833, 0.0026989", \
                        "0.002397497, 0.002418784, 0.00243893, 0.002457547, 0.002499447, 0.002531548, 0.002556288, 0.002599787, 0.002625162, 0.002641416, 0.002664843, 0.002675876, 0.002682464, 0.002688363, 0.002693042, 0.002695776, 0.002699489, 0.002701246, 0.00270227", \
                        "0.002452475, 0.002466294, 0.002480313, 0.002493884, 0.002526163, 0.002552222, 0.002572973, 0.002610717, 0.002633426, 0.002648246, 0.002669995, 0.002680476, 0.002686246, 0.002694228, 0.002695448, 0.002698055, 0.002701605, 0.002703287, 0.002704269", \
                        "0.002553428, 0.002555342, 0.002559217, 0.002564199, 0.002579292, 0.002593922, 0.002606817, 0.002632699, 0.002649648, 0.002661245, 0.002679064, 0.002688117, 0.002693528, 0.002699888, 0.00270198, 0.002701205, 0.002710109, 0.002705897, 0.002706783", \
                        "0.002630444, 0.002624575, 0.00262184, 0.002620748, 0.002623466, 0.002629383, 0.002636008, 0.00265188, 0.002663809, 0.002672311, 0.002686339, 0.002693847, 0.002698404, 0.002704293, 0.002706302, 0.002708002, 0.002706033, 0.002707382, 0.002708174", \
                        "0.002691203, 0.002679936, 0.002672288, 0.00266714, 0.002660757, 0.002659964, 0.002661573, 0.002669072, 0.002676356, 0.002682272, 0.002692739, 0.002698732, 0.002702484, 0.002707501, 0.002709807, 0.002710719, 0.002707265, 0.002708451, 0.00270915", \
                        "0.002784036, 0.002767778, 0.002754963, 0.00274451, 0.002726232, 0.002715751, 0.002709495, 0.002702801, 0.002701774, 0.002702453, 0.002705671, 0.002708374, 0.002710307, 0.002713198, 0.002714642, 0.002715187, 0.002714618, 0.002710302, 0.00271079", \
                        "0.002846833, 0.002827238, 0.002812213, 0.002800027, 0.00277565, 0.002759132, 0.002747392, 0.002729853, 0.002722994, 0.002719726, 0.002716997, 0.002716795, 0.002717078, 0.002717934, 0.002718221, 0.002718257, 0.002717578, 0.002717069, 0.00271206", \
                        "0.002898419, 0.002873152, 0.002854495, 0.002840014, 0.002812777, 0.002794154, 0.002780453, 0.002756733, 0.00274386, 0.00273644, 0.002727365, 0.002724781, 0.00272323, 0.002722038, 0.002721551, 0.002721378, 0.002720014, 0.00271932, 0.002717618", \
                        "0.003002266, 0.002964263, 0.00293611, 0.0029145, 0.002874858, 0.002849982, 0.002832564, 0.002802877, 0.002784567, 0.002771866, 0.002753161, 0.002744132, 0.002738783, 0.002732266, 0.002729414, 0.002727743, 0.002725026, 0.002723276, 0.002722316", \
                        "0.003092413, 0.003044062, 0.003007726, 0.002979429, 0.002927513, 0.002894779, 0.002872164, 0.002835373, 0.002813917, 0.002799092, 0.002774784, 0.002761611, 0.002753462, 0.002742146, 0.002736977, 0.00273384, 0.00272938, 0.002727048, 0.002725726", \
                        "0.00317219, 0.003115689, 0.003072575, 0.003038656, 0.002975708, 0.002935615, 0.002907772, 0.002863049, 0.002837391, 0.002820454, 0.002792879, 0.00277689, 0.002766434, 0.002751325, 0.00274391, 0.002739629, 0.002733577, 0.002730462, 0.002728512", \
                        "0.003324938, 0.003256527, 0.003202389, 0.00315868, 0.003075199, 0.003020541, 0.002982018, 0.002918998, 0.002883522, 0.002860564, 0.002825312, 0.002805368, 0.002791852, 0.002770468, 0.002759073, 0.002751957, 0.002742117, 0.002737136, 0.002735299", \
                        "0.003443849, 0.003370666, 0.00331039, 0.003260537, 0.00316239, 0.003096254, 0.00304883, 0.002969958, 0.002924978, 0.002895805, 0.002851602, 0.002827737, 0.002812064, 0.002786849, 0.00277244, 0.002763402, 0.002750007, 0.002743265, 0.00273924", \
                        "0.00353792, 0.003463721, 0.00340105, 0.003347777, 0.0032397, 0.0031647, 0.003109949, 0.003017333, 0.002963722, 0.002928687, 0.002875544, 0.00284728, 0.00282931, 0.002800877, 0.002784613, 0.002773742, 0.002757498, 0.002749109, 0.002744021", \
                        "0.003667851, 0.003626619, 0.00356293, 0.003506072, 0.003387644, 0.003300067, 0.003233466, 0.003116027, 0.00304557, 0.002998656, 0.002926375, 0.002887862, 0.002863742, 0.002827645, 0.002807732, 0.002794696, 0.002773135, 0.002761599, 0.002754357", \
                        "0.003685741, 0.003680676, 0.00366463, 0.003628918, 0.00350303, 0.003410313, 0.003337182, 0.00320286, 0.003119247, 0.003062456, 0.002973379, 0.002925302, 0.002895056, 0.002850462, 0.002826915, 0.002811577, 0.002786925, 0.002772902, 0.00276389", \
                        "0.003687975, 0.003687346, 0.003685177, 0.003678604, 0.003602481, 0.003501173, 0.003424952, 0.003279818, 0.003186167, 0.003121242, 0.003017502, 0.002960675, 0.002924789, 0.002871598, 0.002844002, 0.002826522, 0.002799025, 0.002783195, 0.002772743" \
                    );
                }
                receiver_capacitance2_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002611189, 0.002615763, 0.002619246, 0.002622031, 0.002626527, 0.002625967, 0.002626289, 0.002624531, 0.002621837, 0.002619297, 0.00261421, 0.002610964, 0.002608786, 0.002605465, 0.002603741, 0.002602689, 0.002601201, 0.00260047, 0.002600032", \
                        "0.002659831, 0.002655361, 0.002652141, 0.002649688, 0.002645162, 0.002641482, 0.002637336, 0.002631795, 0.002627479, 0.002624016, 0.002617555, 0.002613507, 0.002610777, 0.002606565, 0.002604347, 0.002602983, 0.00260104, 0.002600081, 0.00259951", \
                        "0.00271231, 0.002698982, 0.00268928, 0.002681833, 0.002668398, 0.002659795, 0.002653499, 0.002641285, 0.002634673, 0.002629901, 0.002621635, 0.002616664, 0.002613333, 0.002608196, 0.002605479, 0.002603803, 0.002601409, 0.002600225, 0.002599519", \
                        "0.002767726, 0.002745222, 0.002728814, 0.002716288, 0.002693732, 0.002679898, 0.002669753, 0.002655205, 0.002642868, 0.002636529, 0.002626137, 0.002620117, 0.002616144, 0.002610048, 0.002606829, 0.002604841, 0.002601997, 0.002600589, 0.002599748", \
                        "0.002901824, 0.002857749, 0.002825579, 0.002801029, 0.002757012, 0.00272987, 0.002711521, 0.00268219, 0.002666139, 0.002653611, 0.002642299, 0.002628749, 0.002623112, 0.00261469, 0.002610308, 0.002607604, 0.002606554, 0.002601816, 0.00260067", \
                        "0.003034793, 0.002970993, 0.00292397, 0.002887902, 0.002822951, 0.002782799, 0.002755514, 0.00271234, 0.002688336, 0.00267363, 0.002649782, 0.002638051, 0.002630681, 0.002619779, 0.002614135, 0.002610668, 0.002605719, 0.002603271, 0.00260181", \
                        "0.0031602, 0.003080294, 0.00302024, 0.002973684, 0.002889064, 0.002836399, 0.00280043, 0.002743718, 0.00271271, 0.002692538, 0.00266319, 0.002647615, 0.002638375, 0.00262681, 0.002618036, 0.002613824, 0.002607817, 0.002604842, 0.002603064", \
                        "0.003410885, 0.003309184, 0.003225551, 0.00315985, 0.00303693, 0.002958191, 0.002903696, 0.002816589, 0.002768949, 0.002738812, 0.002695074, 0.002672713, 0.002656625, 0.002637167, 0.002627105, 0.002621132, 0.002612668, 0.002608489, 0.002605991", \
                        "0.003567716, 0.003494524, 0.003412476, 0.003332602, 0.00317463, 0.003074398, 0.003003756, 0.00288894, 0.002825314, 0.00278495, 0.002724917, 0.00269495, 0.002675894, 0.002649235, 0.002636289, 0.002628499, 0.00261754, 0.002612522, 0.002608942", \
                        "0.003638324, 0.003599242, 0.003545792, 0.003482199, 0.003307906, 0.00318381, 0.003099184, 0.002959626, 0.002881048, 0.002830799, 0.002756669, 0.002718228, 0.002694903, 0.002661665, 0.002645584, 0.002635947, 0.00262245, 0.002615846, 0.002611912", \
                        "0.003680529, 0.00367429, 0.003662435, 0.003643368, 0.003554877, 0.003430933, 0.003310264, 0.003113768, 0.003005006, 0.002933962, 0.002827462, 0.002772264, 0.002738636, 0.002691752, 0.002667062, 0.002653114, 0.002633704, 0.002624268, 0.002618667", \
                        "0.003687198, 0.003686375, 0.003684344, 0.003680217, 0.003651905, 0.003590954, 0.003502487, 0.003260623, 0.003121569, 0.00303273, 0.002896931, 0.002825821, 0.002782216, 0.002720432, 0.002688896, 0.002671156, 0.002644973, 0.002632678, 0.002625397", \
                        "0.003689461, 0.003689385, 0.00368909, 0.003688314, 0.003680609, 0.003657121, 0.003611661, 0.003412807, 0.003234017, 0.00312641, 0.002964296, 0.002877995, 0.002824812, 0.002748766, 0.002710932, 0.002688546, 0.002656224, 0.002641063, 0.002632097", \
                        "0.003691766, 0.00369184, 0.003691904, 0.00369195, 0.003691772, 0.00368999, 0.003683867, 0.003623054, 0.003492633, 0.003344334, 0.003111159, 0.002994139, 0.002920323, 0.002813215, 0.002759747, 0.002727086, 0.002682381, 0.002660292, 0.002647443", \
                        "0.003692686, 0.003692783, 0.003692874, 0.003692955, 0.003693146, 0.003693192, 0.003692675, 0.003679724, 0.00362905, 0.003534598, 0.003252696, 0.003103545, 0.003011823, 0.002876415, 0.002807486, 0.002766156, 0.002707986, 0.00267955, 0.002662763", \
                        "0.00369294, 0.003693047, 0.003693146, 0.003693242, 0.003693475, 0.003693671, 0.003693787, 0.003691608, 0.003675804, 0.003632576, 0.003404116, 0.003208585, 0.003098913, 0.002937776, 0.002854678, 0.002804478, 0.002733587, 0.002698993, 0.002677943", \
                        "0.003693075, 0.003693175, 0.00369327, 0.003693362, 0.003693594, 0.003693805, 0.003693999, 0.003694397, 0.003693911, 0.003689491, 0.003621338, 0.003462709, 0.003297854, 0.003072037, 0.002959579, 0.002890181, 0.002790687, 0.002742012, 0.002712989", \
                        "0.00369308, 0.003693168, 0.003693253, 0.003693335, 0.003693546, 0.003693743, 0.003693926, 0.003694366, 0.003694704, 0.003694607, 0.003680577, 0.003614815, 0.003494263, 0.003198385, 0.00305881, 0.002972201, 0.002846757, 0.002784184, 0.00274676", \
                        "0.003693061, 0.003693138, 0.003693214, 0.003693288, 0.003693477, 0.003693656, 0.003693824, 0.003694236, 0.003694593, 0.003694879, 0.003692746, 0.003671242, 0.003610602, 0.003334173, 0.003152986, 0.003050946, 0.002901446, 0.002825927, 0.002780678" \
                    );
                }
                receiver_capacitance2_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.003627283, 0.003484191, 0.003375872, 0.003290762, 0.003133255, 0.003033646, 0.002965269, 0.0028576, 0.002800062, 0.002764574, 0.002713899, 0.002687808, 0.002673329, 0.002653507, 0.002644076, 0.002638565, 0.00263107, 0.002627519, 0.002625447", \
                        "0.003968352, 0.00381466, 0.00366002, 0.003532858, 0.003318886, 0.003186722, 0.003095271, 0.00294964, 0.002870768, 0.002821618, 0.00275105, 0.002716418, 0.00269386, 0.002665421, 0.002651807, 0.002643828, 0.002632943, 0.00262777, 0.002624747", \
                        "0.004057633, 0.003993714, 0.003907776, 0.003803676, 0.003516202, 0.003334467, 0.003220739, 0.003040241, 0.002941413, 0.002879335, 0.002789525, 0.002744971, 0.002717904, 0.002679498, 0.002661743, 0.002651307, 0.002637037, 0.002630245, 0.002626273", \
                        "0.004041467, 0.004016593, 0.003981049, 0.003932185, 0.00373735, 0.003510583, 0.003347883, 0.003128791, 0.003011114, 0.002936701, 0.002828279, 0.002774016, 0.002741631, 0.002695416, 0.002672492, 0.002659619, 0.002641991, 0.002633588, 0.00262867", \
                        "0.00396093, 0.003958554, 0.003953514, 0.003945926, 0.003907779, 0.003828927, 0.003704508, 0.003342477, 0.003167898, 0.00306631, 0.002917114, 0.002841302, 0.002795332, 0.002731347, 0.00270036, 0.002680142, 0.002656669, 0.002642696, 0.002635599", \
                        "0.00389162, 0.003897404, 0.003900179, 0.003900898, 0.003895733, 0.003878895, 0.003842474, 0.003617741, 0.003344691, 0.003194033, 0.00300432, 0.002908041, 0.002849397, 0.002766745, 0.002726563, 0.002701714, 0.002668271, 0.002652484, 0.002643221", \
                        "0.003835535, 0.003846745, 0.00385433, 0.003859414, 0.00386545, 0.003864575, 0.003856747, 0.00377028, 0.003567318, 0.003348506, 0.003089902, 0.002973782, 0.002902851, 0.002802309, 0.00275261, 0.002723108, 0.002681943, 0.002662502, 0.002651084", \
                        "0.003748682, 0.003764905, 0.003777681, 0.0037881, 0.00380629, 0.003816671, 0.003822726, 0.003824218, 0.003791692, 0.003700069, 0.003311588, 0.003122331, 0.003023555, 0.00288344, 0.002813765, 0.002772169, 0.002714804, 0.002685877, 0.002669534", \
                        "0.00368906, 0.003708623, 0.003723621, 0.003735782, 0.003760093, 0.003776549, 0.003788228, 0.003805358, 0.003808322, 0.003793102, 0.003589474, 0.003293967, 0.003142706, 0.002962912, 0.002874254, 0.002821001, 0.002746784, 0.00271022, 0.002688159", \
                        "0.003639464, 0.003664706, 0.003683339, 0.003697797, 0.003724982, 0.003743554, 0.003757494, 0.003780798, 0.003793188, 0.003797467, 0.003733212, 0.003515081, 0.00328375, 0.003041061, 0.002933581, 0.002868673, 0.002778437, 0.002733962, 0.002708426", \
                        "0.003538152, 0.003576135, 0.003604268, 0.003625983, 0.003665462, 0.003690301, 0.003707684, 0.003737287, 0.00375552, 0.003768112, 0.003782358, 0.003751758, 0.003641743, 0.003229991, 0.003066059, 0.002976064, 0.002849758, 0.002787939, 0.002750779", \
                        "0.003449369, 0.003497702, 0.003534023, 0.003562305, 0.003614186, 0.003646889, 0.003669474, 0.003706197, 0.003727591, 0.003742358, 0.003766319, 0.003774711, 0.003756709, 0.003493524, 0.003205288, 0.003080692, 0.002919612, 0.002840446, 0.002792923", \
                        "0.003370443, 0.003426927, 0.003470026, 0.003503931, 0.003566847, 0.003606912, 0.003634729, 0.003679642, 0.003704997, 0.003721885, 0.003749334, 0.003764732, 0.003770356, 0.003671676, 0.003398187, 0.003191321, 0.002987935, 0.002892112, 0.002834698", \
                        "0.00321879, 0.003287186, 0.003341312, 0.003385008, 0.003468462, 0.003523097, 0.003561598, 0.003624568, 0.003660001, 0.003682919, 0.003718081, 0.003737943, 0.003751315, 0.003763675, 0.003703224, 0.003538403, 0.003145338, 0.003008871, 0.002929017", \
                        "0.00310047, 0.003173737, 0.003233904, 0.003283746, 0.003381868, 0.003447982, 0.003495388, 0.003574215, 0.003619157, 0.003648297, 0.003692422, 0.003716219, 0.003731829, 0.003756345, 0.00375962, 0.003716475, 0.003356737, 0.003124647, 0.003021039", \
                        "0.003006774, 0.00308096, 0.00314362, 0.003196883, 0.003304937, 0.003379917, 0.00343465, 0.003527226, 0.003580802, 0.003615807, 0.00366888, 0.003697083, 0.003715, 0.003743275, 0.00375797, 0.00375676, 0.003573712, 0.003264465, 0.003112673", \
                        "0.002877318, 0.002918538, 0.002982217, 0.003039067, 0.003157473, 0.003245032, 0.003311618, 0.003429023, 0.00349945, 0.003546337, 0.003618559, 0.003657023, 0.003681099, 0.003717094, 0.003736908, 0.003749837, 0.003747113, 0.003621748, 0.00339586", \
                        "0.002859682, 0.002864736, 0.002880773, 0.002916476, 0.003042344, 0.003135045, 0.003208162, 0.003342452, 0.003426038, 0.003482805, 0.00357183, 0.003619864, 0.003650071, 0.003694577, 0.003718048, 0.003733314, 0.003755651, 0.003739907, 0.003644875", \
                        "0.002857609, 0.002858227, 0.002860387, 0.002867107, 0.002943056, 0.003044349, 0.003120557, 0.003265661, 0.003359288, 0.003424191, 0.003527883, 0.00358467, 0.003620637, 0.003673633, 0.003701162, 0.003718582, 0.003745764, 0.003756189, 0.003734678" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.01532302, 0.01824586, 0.02116862, 0.02409068, 0.03189444, 0.03969392, 0.0474918, 0.06831495, 0.08913775, 0.1099593, 0.1655577, 0.2211549, 0.2767528, 0.4252149, 0.5736775, 0.7221391, 1.118582, 1.515017, 1.911463", \
                        "0.015323, 0.01824605, 0.02116865, 0.02409085, 0.03189133, 0.03969271, 0.04749125, 0.06831664, 0.08913994, 0.1099595, 0.1655592, 0.2211556, 0.276753, 0.4252151, 0.5736779, 0.7221393, 1.118582, 1.515017, 1.911463", \
                        "0.01532305, 0.01824608, 0.02116838, 0.02409075, 0.03189248, 0.03969299, 0.04749218, 0.06832093, 0.08913739, 0.1099617, 0.1655576, 0.2211567, 0.2767531, 0.4252154, 0.5736782, 0.7221393, 1.118582, 1.515017, 1.911463", \
                        "0.01532262, 0.01824572, 0.02116814, 0.02409028, 0.03189197, 0.0396927, 0.04749263, 0.06831524, 0.08914049, 0.1099618, 0.1655581, 0.2211557, 0.2767543, 0.4252152, 0.5736781, 0.7221398, 1.118582, 1.515017, 1.911463", \
                        "0.01585861, 0.0184447, 0.02117293, 0.02409074, 0.03189203, 0.03969303, 0.04749066, 0.06831681, 0.08914089, 0.109961, 0.1655625, 0.2211612, 0.276758, 0.4252173, 0.5736785, 0.7221408, 1.118583, 1.515018, 1.911464", \
                        "0.01741818, 0.01977113, 0.02223883, 0.02479884, 0.0319549, 0.03969299, 0.04749035, 0.06831772, 0.0891415, 0.1099638, 0.1655684, 0.2211592, 0.2767613, 0.4252188, 0.5736822, 0.7221401, 1.118584, 1.515019, 1.911463", \
                        "0.01934232, 0.02147213, 0.02374584, 0.02612841, 0.03287771, 0.04002075, 0.04749236, 0.06831679, 0.08913958, 0.1099644, 0.165565, 0.2211726, 0.2767686, 0.425224, 0.5736835, 0.7221435, 1.118586, 1.515018, 1.911464", \
                        "0.02439073, 0.02637859, 0.02822284, 0.03023392, 0.03612728, 0.04254795, 0.04933566, 0.06861105, 0.08913964, 0.1099642, 0.1655667, 0.2211662, 0.2767779, 0.4252339, 0.5736848, 0.7221494, 1.118588, 1.515022, 1.911467", \
                        "0.02806255, 0.0307322, 0.03320416, 0.03530754, 0.04042603, 0.04620596, 0.05242424, 0.07044568, 0.0897722, 0.1099628, 0.1655651, 0.2211604, 0.2767682, 0.4252471, 0.5736856, 0.7221526, 1.118594, 1.515021, 1.91147", \
                        "0.03155644, 0.03446728, 0.03714846, 0.03965934, 0.04542025, 0.0506153, 0.05632353, 0.07318727, 0.09156916, 0.1109234, 0.1655628, 0.221167, 0.2767675, 0.4252573, 0.57371, 0.7221685, 1.118591, 1.515022, 1.911473", \
                        "0.03891431, 0.04238429, 0.04555448, 0.04848986, 0.05553867, 0.06180473, 0.06727384, 0.08182667, 0.09826904, 0.1159465, 0.1668835, 0.221165, 0.2767664, 0.4252381, 0.5737513, 0.7221806, 1.118625, 1.515041, 1.911466", \
                        "0.04542351, 0.04944548, 0.05309447, 0.05646057, 0.0644642, 0.07148582, 0.07785989, 0.09254569, 0.1073319, 0.123533, 0.1712107, 0.222835, 0.2768487, 0.4252317, 0.5737092, 0.7222438, 1.118633, 1.515038, 1.911502", \
                        "0.05124966, 0.05580439, 0.05992204, 0.06371316, 0.0726584, 0.08043863, 0.08744757, 0.1038389, 0.1179179, 0.1328305, 0.1775554, 0.2267825, 0.2787835, 0.4252245, 0.57371, 0.7222352, 1.118681, 1.51503, 1.911523", \
                        "0.06284381, 0.06848497, 0.07360455, 0.0783019, 0.08934923, 0.09885072, 0.1073203, 0.1267168, 0.143322, 0.1582623, 0.1973047, 0.241622, 0.2894022, 0.4272276, 0.5737006, 0.7221683, 1.118705, 1.515115, 1.91149", \
                        "0.07278803, 0.07932532, 0.08529075, 0.09079538, 0.1037456, 0.1148843, 0.1247536, 0.1471468, 0.1659994, 0.1827471, 0.2216149, 0.2618157, 0.3058884, 0.4356047, 0.575754, 0.7221625, 1.118612, 1.515064, 1.911527", \
                        "0.08174792, 0.08901554, 0.09569228, 0.1018803, 0.1165289, 0.1291667, 0.1403657, 0.1656487, 0.1867426, 0.2052881, 0.2477239, 0.2854834, 0.3263302, 0.4486524, 0.5829209, 0.7243385, 1.118623, 1.515182, 1.911624", \
                        "0.1003326, 0.1088369, 0.1167588, 0.1241768, 0.1419918, 0.1575798, 0.1714754, 0.2029235, 0.2289359, 0.2515553, 0.3021574, 0.3447142, 0.3827641, 0.4908014, 0.6128867, 0.7439524, 1.119964, 1.51509, 1.911568", \
                        "0.1173899, 0.1267583, 0.1355595, 0.1438621, 0.1640699, 0.1819827, 0.1981155, 0.2349097, 0.2654626, 0.2919126, 0.3504804, 0.3989213, 0.4415864, 0.5438546, 0.6555256, 0.7774149, 1.133555, 1.516291, 1.911641", \
                        "0.1336446, 0.1436619, 0.1531235, 0.1621068, 0.184156, 0.2039386, 0.2219067, 0.263312, 0.2979449, 0.3279912, 0.3942192, 0.4483895, 0.4956304, 0.6032408, 0.7065818, 0.8203269, 1.158279, 1.526249, 1.912422" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
