/* elt_inv_x4_eq1_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x4_eq1_tt") {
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.0167788; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.000% rise, -0.000% fall */
            capacitance : 0.01309294;
            fall_capacitance : 0.01309278;
            rise_capacitance : 0.01309294;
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
                        "0.006791644, 0.00711784, 0.007421797, 0.008288381, 0.008967266, 0.01000978, 0.01102625, 0.01301858, 0.01618236, 0.01930813, 0.02244326, 0.02557285, 0.03565241, 0.04572204, 0.06585136, 0.09830657, 0.1307581, 0.1956584", \
                        "0.007821137, 0.008254742, 0.008659116, 0.009814124, 0.0108072, 0.01218927, 0.01339323, 0.0154281, 0.01859598, 0.02173926, 0.02487041, 0.02799559, 0.03805084, 0.04812275, 0.0682533, 0.1007102, 0.1331622, 0.1980632", \
                        "0.008482066, 0.009005246, 0.009494403, 0.01089293, 0.01209595, 0.0137682, 0.01522062, 0.01771455, 0.02103088, 0.02417167, 0.02730282, 0.0304284, 0.04045749, 0.05052795, 0.0706593, 0.1031157, 0.1355678, 0.2004689", \
                        "0.009284535, 0.009979077, 0.01062873, 0.01249167, 0.01409832, 0.01633265, 0.01826891, 0.02157648, 0.02597178, 0.02968808, 0.03295275, 0.03607074, 0.04612189, 0.05616704, 0.07621745, 0.1086691, 0.1411185, 0.2060187", \
                        "0.009527737, 0.01036443, 0.01114766, 0.01339663, 0.01533997, 0.01804556, 0.02039026, 0.02438916, 0.02968023, 0.03413454, 0.0380572, 0.04160727, 0.05178235, 0.06181558, 0.08178732, 0.1142336, 0.1466793, 0.2115735", \
                        "0.008971838, 0.01008444, 0.01112517, 0.01411587, 0.0167014, 0.02030808, 0.02343481, 0.02876584, 0.03579551, 0.04168018, 0.04684099, 0.05149252, 0.06426409, 0.07491857, 0.09493502, 0.1270968, 0.1595246, 0.2243965", \
                        "0.007516187, 0.008865654, 0.01012772, 0.01374864, 0.01687756, 0.02123865, 0.02502261, 0.03147511, 0.03997017, 0.04706864, 0.05327691, 0.05885926, 0.07414013, 0.08684042, 0.1080574, 0.1403298, 0.1724136, 0.2372491", \
                        "0.002327081, 0.004143902, 0.005839304, 0.01069801, 0.01488791, 0.02072047, 0.02577411, 0.03438048, 0.04570503, 0.05514366, 0.06338223, 0.07077273, 0.09089893, 0.1075366, 0.1350453, 0.1706101, 0.2028251, 0.2674185", \
                        "-0.004336609, -0.002121545, -5.271153e-05, 0.005868113, 0.01096478, 0.01805314, 0.02418913, 0.03462721, 0.04833974, 0.05975544, 0.06970584, 0.0786238, 0.1028552, 0.1228188, 0.155714, 0.1980764, 0.2331517, 0.2975933", \
                        "-0.01309276, -0.01047329, -0.008027573, -0.001027043, 0.005000039, 0.01337412, 0.02061765, 0.03292822, 0.04907593, 0.06250449, 0.07419838, 0.08467065, 0.1130716, 0.1364185, 0.1747809, 0.2240279, 0.2646795, 0.3325196", \
                        "-0.02261314, -0.01963182, -0.016845, -0.008875957, -0.002008468, 0.007529715, 0.01577602, 0.02978006, 0.04813992, 0.06339419, 0.07665962, 0.08853159, 0.1207097, 0.1471134, 0.1904199, 0.2458411, 0.2915257, 0.3669368", \
                        "-0.03266729, -0.02935894, -0.02626605, -0.01740911, -0.009775979, 0.0008352448, 0.01000701, 0.02557973, 0.04598217, 0.06291693, 0.07764601, 0.0908093, 0.1264636, 0.1556879, 0.2035401, 0.26467, 0.3149687, 0.3978619", \
                        "-0.04312005, -0.03951158, -0.03613679, -0.0264642, -0.01811848, -0.006517046, 0.003523087, 0.02056035, 0.04288322, 0.06139418, 0.07748029, 0.09186596, 0.1307665, 0.1626257, 0.2147309, 0.2811887, 0.3358028, 0.4256606", \
                        "-0.06830143, -0.06408533, -0.06013451, -0.04878012, -0.03896478, -0.02528693, -0.01344907, 0.006672768, 0.03302384, 0.05486936, 0.07383904, 0.09078288, 0.1365574, 0.1739659, 0.235046, 0.3127216, 0.3763851, 0.4808599", \
                        "-0.09453657, -0.08979288, -0.08534629, -0.07253087, -0.06141756, -0.04591289, -0.03246098, -0.009578485, 0.02041492, 0.04527164, 0.06685741, 0.08612604, 0.1381204, 0.1805673, 0.2497412, 0.3375597, 0.4093986, 0.5270451", \
                        "-0.1214933, -0.1162896, -0.1113974, -0.09728286, -0.08501206, -0.06784942, -0.05293488, -0.02752996, 0.005791786, 0.03343557, 0.05742456, 0.07884437, 0.1365952, 0.18369, 0.2603593, 0.3575425, 0.4368726, 0.5666871", \
                        "-0.1489811, -0.1433644, -0.138076, -0.1227842, -0.1094552, -0.09077704, -0.07452125, -0.04679589, -0.01036391, 0.0198628, 0.04611033, 0.06952272, 0.1326793, 0.1841255, 0.267796, 0.3737221, 0.4601122, 0.6012377" \
                    );
                }
                cell_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01908625, 0.0203275, 0.02155518, 0.025439, 0.0292479, 0.0352597, 0.04115355, 0.05269009, 0.07083979, 0.08865997, 0.1062895, 0.1238007, 0.1798581, 0.2356099, 0.3467714, 0.525718, 0.7045251, 1.062006", \
                        "0.02183711, 0.02301591, 0.02418761, 0.02792043, 0.03159856, 0.03744179, 0.04322672, 0.05464482, 0.07275703, 0.09061885, 0.108314, 0.1258936, 0.1821443, 0.238031, 0.3493584, 0.5284415, 0.7073208, 1.064876", \
                        "0.02479651, 0.02593792, 0.02707458, 0.03071321, 0.03431546, 0.04006801, 0.0457466, 0.05704969, 0.07506926, 0.09290287, 0.1106043, 0.1282079, 0.1845558, 0.2405316, 0.3519852, 0.5311829, 0.7101266, 1.067751", \
                        "0.03190441, 0.03298891, 0.03406801, 0.03755898, 0.04104682, 0.04665418, 0.0522398, 0.06334693, 0.08111794, 0.09884488, 0.1164884, 0.1340706, 0.1904636, 0.2465352, 0.3581704, 0.5375657, 0.7166315, 1.074395", \
                        "0.0375511, 0.03907062, 0.04050466, 0.04464002, 0.04804579, 0.05355057, 0.05905914, 0.07005075, 0.08770771, 0.1052614, 0.1228358, 0.1403688, 0.1967009, 0.2527893, 0.3645038, 0.5440269, 0.7231837, 1.081062", \
                        "0.04859396, 0.05058765, 0.05246252, 0.05790358, 0.06267439, 0.06942892, 0.07525413, 0.08605065, 0.1034924, 0.1209297, 0.1383502, 0.1556542, 0.2117904, 0.26779, 0.3795117, 0.5591552, 0.7384423, 1.096508", \
                        "0.05802777, 0.06042962, 0.0626902, 0.06923194, 0.07494692, 0.08301214, 0.09009695, 0.1023699, 0.1196515, 0.1369775, 0.154308, 0.1716362, 0.227374, 0.2832733, 0.3948939, 0.5745379, 0.7538745, 1.112051", \
                        "0.07653482, 0.07971286, 0.08270526, 0.09137447, 0.09894457, 0.1095969, 0.1189164, 0.1349644, 0.1564248, 0.1745509, 0.1917299, 0.2089303, 0.2644824, 0.3200625, 0.4311195, 0.6106094, 0.7899177, 1.14817", \
                        "0.09271558, 0.09649281, 0.1000595, 0.110431, 0.119525, 0.1323382, 0.1435501, 0.1628362, 0.188515, 0.2101736, 0.2292818, 0.2466462, 0.3019522, 0.3573815, 0.4679479, 0.6471598, 0.8263971, 1.184583", \
                        "0.1099453, 0.1142604, 0.1183483, 0.1303081, 0.1408464, 0.1557688, 0.1688684, 0.1914137, 0.2214057, 0.2466403, 0.2688075, 0.2888329, 0.3454386, 0.4006828, 0.5113835, 0.6897207, 0.8687741, 1.226824", \
                        "0.126301, 0.1310522, 0.1355667, 0.1488218, 0.1605749, 0.1772942, 0.1920264, 0.2174492, 0.2513095, 0.2797771, 0.304744, 0.3272539, 0.3890788, 0.4441965, 0.5546558, 0.733136, 0.9113329, 1.269242", \
                        "0.1421013, 0.1472181, 0.1520861, 0.166442, 0.1792307, 0.1975074, 0.2136723, 0.2416727, 0.2790485, 0.3104801, 0.338038, 0.36285, 0.4308191, 0.4878323, 0.5981114, 0.7753501, 0.9540736, 1.311862", \
                        "0.157501, 0.1629426, 0.1681237, 0.1834332, 0.1971283, 0.2167729, 0.2342217, 0.2645354, 0.3051419, 0.3393168, 0.3692848, 0.3962565, 0.4700113, 0.5312662, 0.6416616, 0.8197073, 0.9970815, 1.354673", \
                        "0.1919836, 0.1980454, 0.2038229, 0.2209798, 0.2364021, 0.2586939, 0.2786334, 0.3135533, 0.3606785, 0.4005298, 0.4355306, 0.467029, 0.5529873, 0.6241225, 0.742298, 0.919964, 1.09795, 1.453679", \
                        "0.2255039, 0.2320745, 0.2383443, 0.2570088, 0.2738585, 0.2982996, 0.32028, 0.3590284, 0.411712, 0.456488, 0.4959184, 0.5314437, 0.6284108, 0.7085175, 0.8407754, 1.020492, 1.198242, 1.552867", \
                        "0.2583798, 0.2653813, 0.2720831, 0.2920389, 0.3100956, 0.3363789, 0.3601013, 0.4021148, 0.4596188, 0.5087512, 0.5521434, 0.5913008, 0.6983315, 0.7867055, 0.9323055, 1.121232, 1.298682, 1.65442", \
                        "0.2907947, 0.2981761, 0.3052437, 0.3263381, 0.3454686, 0.3733626, 0.3985998, 0.4434779, 0.5052304, 0.5582638, 0.6052506, 0.6477285, 0.764024, 0.8600924, 1.018219, 1.221541, 1.399338, 1.754747" \
                    );
                }
                fall_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.002896559, 0.003030559, 0.003179338, 0.003735821, 0.004360706, 0.005452734, 0.006604044, 0.009067215, 0.01313488, 0.01720954, 0.02126755, 0.02533333, 0.03843218, 0.05153445, 0.07773683, 0.1199977, 0.1622579, 0.2467778", \
                        "0.003780626, 0.004051029, 0.004309576, 0.005076486, 0.005765005, 0.006626051, 0.007575254, 0.009664811, 0.0133281, 0.01720781, 0.02126567, 0.02533293, 0.03844232, 0.05154972, 0.0777472, 0.1200082, 0.1622685, 0.246788", \
                        "0.004641102, 0.004954945, 0.005250338, 0.006128269, 0.006916693, 0.008054475, 0.009054684, 0.01084324, 0.01414231, 0.01772776, 0.02149172, 0.02538406, 0.03846664, 0.05155873, 0.07776313, 0.1200219, 0.1622783, 0.2467969", \
                        "0.006494814, 0.006892499, 0.007268947, 0.008365034, 0.009340218, 0.01074196, 0.01200052, 0.01422253, 0.01720474, 0.02019033, 0.02344796, 0.0268889, 0.03882965, 0.05156097, 0.07780902, 0.1200523, 0.1623034, 0.2468261", \
                        "0.00818884, 0.008665883, 0.009110812, 0.01040346, 0.0115411, 0.01316787, 0.01461903, 0.01717636, 0.02068627, 0.02369594, 0.02650215, 0.02955243, 0.0404405, 0.05232734, 0.07785624, 0.1200925, 0.1623303, 0.2468513", \
                        "0.01170928, 0.01233876, 0.01292779, 0.01461405, 0.0160813, 0.01815094, 0.019983, 0.02318218, 0.02755093, 0.03131144, 0.0346777, 0.03774939, 0.04688436, 0.05710132, 0.07986155, 0.1203114, 0.1624079, 0.2469084", \
                        "0.0149096, 0.01566977, 0.01637733, 0.01840159, 0.02015222, 0.02260753, 0.02476352, 0.02850929, 0.0335972, 0.03796139, 0.04185779, 0.04541945, 0.05536563, 0.06431389, 0.08476799, 0.1222105, 0.1628011, 0.2470364", \
                        "0.02163309, 0.02264597, 0.02358366, 0.02625333, 0.02854819, 0.03175053, 0.03454188, 0.03935738, 0.04582782, 0.05134907, 0.05625542, 0.06072649, 0.07319133, 0.08375663, 0.1018373, 0.1336313, 0.1695517, 0.2479976", \
                        "0.02782162, 0.0290419, 0.03017861, 0.0333963, 0.03615275, 0.03997724, 0.0433007, 0.0490106, 0.05665464, 0.06314529, 0.06889573, 0.07412388, 0.08867192, 0.1009681, 0.1217299, 0.1505787, 0.1826025, 0.2549197", \
                        "0.03454314, 0.03597666, 0.03730656, 0.04108294, 0.04430242, 0.04877404, 0.052643, 0.05925907, 0.0680825, 0.07555062, 0.08215607, 0.08814264, 0.1047868, 0.1188034, 0.142451, 0.1737111, 0.2022684, 0.2682457", \
                        "0.04094327, 0.0425677, 0.04407844, 0.04835463, 0.05200328, 0.05705518, 0.06141195, 0.06886277, 0.07874216, 0.08708082, 0.09446047, 0.101141, 0.1196294, 0.1351984, 0.1613926, 0.1959623, 0.2251776, 0.2854886", \
                        "0.04710536, 0.04890301, 0.05058058, 0.05531799, 0.05937518, 0.06495734, 0.06977737, 0.07798731, 0.08884879, 0.09799982, 0.1060591, 0.1133788, 0.1335798, 0.1505528, 0.179084, 0.2166487, 0.2483447, 0.3056538", \
                        "0.05308943, 0.05504526, 0.05686662, 0.06203813, 0.06646052, 0.07257125, 0.07781306, 0.08674595, 0.09851072, 0.1084178, 0.1171399, 0.125025, 0.1468241, 0.165104, 0.1957876, 0.2361315, 0.270102, 0.3280325", \
                        "0.06632625, 0.06859588, 0.07073062, 0.07681917, 0.08203902, 0.08921835, 0.09540466, 0.1058584, 0.1195843, 0.1310796, 0.1411657, 0.1502723, 0.1753695, 0.1963859, 0.2315373, 0.2776778, 0.3164256, 0.381759", \
                        "0.07900986, 0.08156861, 0.08396476, 0.0908504, 0.09677, 0.1049654, 0.1119913, 0.1238609, 0.1393623, 0.1523134, 0.1636267, 0.1738285, 0.2018968, 0.225343, 0.2645235, 0.3158028, 0.3588163, 0.4311222", \
                        "0.09129981, 0.09409559, 0.09674161, 0.1043286, 0.1109019, 0.1200109, 0.1278242, 0.141007, 0.1582187, 0.1724895, 0.1849739, 0.196208, 0.2269927, 0.2526298, 0.2954632, 0.3514541, 0.3983764, 0.4769965", \
                        "0.1033386, 0.1063336, 0.1091718, 0.1174112, 0.1245572, 0.1344951, 0.1430651, 0.1575242, 0.1763148, 0.1918594, 0.2054361, 0.2176125, 0.2509384, 0.2786568, 0.3249254, 0.3852504, 0.4357365, 0.5202934" \
                    );
                }
                receiver_capacitance1_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01056354, 0.01057413, 0.010584, 0.01060025, 0.01063312, 0.01068005, 0.0107212, 0.01079007, 0.01087283, 0.01093169, 0.01097503, 0.01100802, 0.011075, 0.01113411, 0.01115162, 0.01118072, 0.01119517, 0.01120953", \
                        "0.01082441, 0.0108309, 0.01083699, 0.0108539, 0.01086737, 0.01087182, 0.01089432, 0.01093195, 0.01097958, 0.01101636, 0.01104544, 0.01108565, 0.01111999, 0.01115054, 0.01118495, 0.01121151, 0.01122509, 0.01123884", \
                        "0.01095289, 0.0109574, 0.01096162, 0.01097347, 0.01098309, 0.01099499, 0.0109862, 0.01101165, 0.01104348, 0.01106862, 0.01108923, 0.01110643, 0.01114623, 0.01117155, 0.01120153, 0.01122573, 0.01123846, 0.0112516", \
                        "0.01109637, 0.01109887, 0.01110649, 0.01110784, 0.01111331, 0.01112001, 0.01112483, 0.01113075, 0.01112429, 0.01113793, 0.01114924, 0.01115895, 0.01118311, 0.01120013, 0.01122228, 0.01124189, 0.01125286, 0.01126466", \
                        "0.01116638, 0.01116787, 0.01116935, 0.01117335, 0.01117675, 0.01118109, 0.01118432, 0.01118811, 0.01118969, 0.01117568, 0.01118319, 0.0111896, 0.01120582, 0.01121788, 0.01123465, 0.01125068, 0.01126016, 0.01127077", \
                        "0.01124493, 0.01124528, 0.01124561, 0.01124673, 0.01124799, 0.01124963, 0.01125089, 0.01125237, 0.01125266, 0.01125123, 0.01124863, 0.01122781, 0.01123625, 0.01124266, 0.01125231, 0.01126275, 0.01126961, 0.01127796", \
                        "0.01128308, 0.01128298, 0.01128294, 0.01128288, 0.01128297, 0.01128324, 0.01128357, 0.01128397, 0.01128331, 0.01128189, 0.01127991, 0.01127739, 0.01125312, 0.01125712, 0.01126326, 0.01127039, 0.01127545, 0.01128206", \
                        "0.01132499, 0.0113246, 0.01132425, 0.0113238, 0.01132248, 0.01132148, 0.01132064, 0.01131945, 0.01131795, 0.01131631, 0.01131454, 0.01131501, 0.01130592, 0.0112983, 0.011278, 0.01128131, 0.01128399, 0.01128793", \
                        "0.01134488, 0.01134444, 0.011344, 0.01134279, 0.01134176, 0.01134036, 0.01133918, 0.0113373, 0.0113364, 0.01133331, 0.01133162, 0.01132992, 0.01132436, 0.01131858, 0.01128637, 0.01128797, 0.0112894, 0.0112918", \
                        "0.01135847, 0.01135755, 0.01135712, 0.01135585, 0.01135475, 0.01135322, 0.0113519, 0.01134974, 0.0113471, 0.01134507, 0.01134337, 0.01134177, 0.01133689, 0.0113321, 0.01132251, 0.01129379, 0.01129375, 0.01129658", \
                        "0.01136627, 0.01136585, 0.01136543, 0.01136423, 0.01136314, 0.01136156, 0.01136021, 0.01135796, 0.01135515, 0.01135294, 0.01135114, 0.0113496, 0.01134509, 0.01134087, 0.01133271, 0.01131963, 0.01129695, 0.01130945", \
                        "0.01137289, 0.01137317, 0.01137205, 0.01137082, 0.0113697, 0.0113681, 0.01136671, 0.01136428, 0.01136264, 0.01135875, 0.01135683, 0.01135523, 0.01135094, 0.01134774, 0.0113399, 0.01131767, 0.01130539, 0.01131859", \
                        "0.01137813, 0.01137772, 0.01137731, 0.01137609, 0.01137499, 0.0113734, 0.01137199, 0.01136956, 0.01136638, 0.01136382, 0.01136167, 0.01135976, 0.01135541, 0.01135182, 0.01134528, 0.01133528, 0.01131409, 0.01132521", \
                        "0.01138692, 0.0113859, 0.01138554, 0.01138445, 0.01138344, 0.01138195, 0.01138062, 0.01137827, 0.01137515, 0.01137257, 0.01137041, 0.01136852, 0.01136374, 0.01136012, 0.01135385, 0.01134568, 0.01133793, 0.01133526", \
                        "0.01139136, 0.01139264, 0.01139071, 0.01138973, 0.01138882, 0.01138747, 0.01138624, 0.01138404, 0.01138106, 0.01137857, 0.01137643, 0.01137457, 0.01136976, 0.01136615, 0.01136045, 0.01135267, 0.01134591, 0.01134227", \
                        "0.01139483, 0.01139454, 0.01139425, 0.01139337, 0.01139255, 0.01139132, 0.01139018, 0.01138814, 0.01138532, 0.01138439, 0.01138086, 0.01137904, 0.01137428, 0.01137064, 0.01136516, 0.01135812, 0.011352, 0.01134999", \
                        "0.01139736, 0.0113971, 0.01139684, 0.01139604, 0.0113953, 0.01139416, 0.01139311, 0.01139121, 0.01138855, 0.01138627, 0.01138428, 0.01138251, 0.01137784, 0.01137425, 0.01136884, 0.01136224, 0.01135662, 0.01135432" \
                    );
                }
                receiver_capacitance1_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.008730432, 0.008841861, 0.008945899, 0.009232774, 0.009456219, 0.009720325, 0.009905293, 0.01014046, 0.01033843, 0.01042704, 0.01049462, 0.01054015, 0.01062009, 0.01067739, 0.01069567, 0.01072091, 0.01073284, 0.01074432", \
                        "0.009316857, 0.0093713, 0.009425555, 0.009591784, 0.009736503, 0.009923339, 0.01006383, 0.01025386, 0.01042437, 0.01051737, 0.01057375, 0.01061063, 0.01066549, 0.01070107, 0.01073576, 0.01075941, 0.01077061, 0.01078142", \
                        "0.009742753, 0.009764084, 0.009789763, 0.009876743, 0.009965288, 0.01009185, 0.0101948, 0.01034329, 0.01048518, 0.01056616, 0.01061689, 0.01065082, 0.01068989, 0.01072249, 0.01075455, 0.01077657, 0.01078705, 0.01079719", \
                        "0.01041437, 0.01039464, 0.01038102, 0.01036415, 0.01037122, 0.01040291, 0.01044141, 0.01051244, 0.01059546, 0.01064923, 0.01068546, 0.01071095, 0.01075603, 0.01077544, 0.01077762, 0.01079593, 0.01080476, 0.01081337", \
                        "0.01085989, 0.01081696, 0.01078216, 0.01070742, 0.01066758, 0.01064058, 0.01063601, 0.01065089, 0.0106864, 0.01071629, 0.01073893, 0.01075601, 0.01079949, 0.01080388, 0.01079234, 0.01080703, 0.01081425, 0.01082138", \
                        "0.01140756, 0.01134752, 0.01129842, 0.01118242, 0.01110121, 0.01101029, 0.01095229, 0.01089086, 0.01085387, 0.01084238, 0.01083948, 0.01083966, 0.01084496, 0.01084919, 0.01085247, 0.01082494, 0.01082857, 0.01083235", \
                        "0.01180507, 0.01171111, 0.01163563, 0.01146839, 0.01136415, 0.0112551, 0.01118035, 0.01108039, 0.01099357, 0.01095084, 0.01092489, 0.01091039, 0.01089102, 0.01088487, 0.01087907, 0.01087254, 0.0108406, 0.01084083", \
                        "0.01254709, 0.01239373, 0.01226772, 0.0119811, 0.0117999, 0.01161569, 0.01149939, 0.01135859, 0.01123439, 0.01115887, 0.01110714, 0.01107056, 0.01100194, 0.0109687, 0.01093712, 0.01091494, 0.01090604, 0.0108862", \
                        "0.01312641, 0.0129394, 0.01278168, 0.01241032, 0.0121675, 0.0119172, 0.01175351, 0.01155791, 0.01139259, 0.01129909, 0.01123614, 0.01118934, 0.01109502, 0.01104308, 0.01098971, 0.01095178, 0.01093252, 0.01091096", \
                        "0.01364726, 0.01344426, 0.01326762, 0.01283436, 0.01253853, 0.01222258, 0.0120161, 0.01176247, 0.01154676, 0.01142711, 0.01134956, 0.0112939, 0.01118196, 0.0111168, 0.01104458, 0.01099022, 0.01096289, 0.01093399", \
                        "0.01404947, 0.01384645, 0.01366414, 0.01319719, 0.01286529, 0.01249982, 0.01225576, 0.01195107, 0.01168836, 0.0115421, 0.01144808, 0.01138178, 0.01125321, 0.01117936, 0.0110938, 0.01102596, 0.01099099, 0.01095455", \
                        "0.01436736, 0.01417085, 0.01398973, 0.01351023, 0.01315571, 0.01275199, 0.01247687, 0.01212753, 0.0118218, 0.01165016, 0.0115397, 0.01146219, 0.01131506, 0.01123341, 0.01113804, 0.01105924, 0.01101729, 0.01097374", \
                        "0.01457807, 0.0144378, 0.01426474, 0.01378113, 0.0134126, 0.01298232, 0.01268193, 0.01229378, 0.01194877, 0.01175326, 0.01162696, 0.01153831, 0.01137154, 0.01128139, 0.01117787, 0.01109026, 0.01104243, 0.01099187", \
                        "0.0147231, 0.01469986, 0.01465373, 0.01429089, 0.01390673, 0.01344266, 0.0131022, 0.01264408, 0.01222156, 0.01197654, 0.01181644, 0.01170339, 0.01149106, 0.01137926, 0.011257, 0.0111544, 0.01109565, 0.01103104", \
                        "0.01474309, 0.01473988, 0.01473285, 0.01462961, 0.01430795, 0.01382198, 0.01346075, 0.01295519, 0.01247119, 0.01218372, 0.01199348, 0.01185817, 0.01160242, 0.01146812, 0.01132496, 0.01120963, 0.01114306, 0.01106731", \
                        "0.01474874, 0.01474797, 0.01474666, 0.0147259, 0.01460728, 0.01414118, 0.01376843, 0.01323283, 0.01270106, 0.0123774, 0.01216045, 0.01200489, 0.01170849, 0.01155217, 0.01138704, 0.01125838, 0.01118551, 0.01110088", \
                        "0.01475197, 0.01475155, 0.01475105, 0.0147464, 0.01471558, 0.01443722, 0.0140351, 0.01348146, 0.01291341, 0.01256136, 0.01231862, 0.01214571, 0.01181356, 0.01163291, 0.01144568, 0.01130275, 0.01122389, 0.01113205" \
                    );
                }
                receiver_capacitance2_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.0104154, 0.01042955, 0.01044222, 0.01047645, 0.01049603, 0.01051361, 0.01052107, 0.0105221, 0.01051163, 0.0104996, 0.01048919, 0.01048063, 0.0104621, 0.01045283, 0.01043978, 0.01043114, 0.01042682, 0.01042249", \
                        "0.01082087, 0.01078779, 0.01076143, 0.01070415, 0.01066993, 0.01063885, 0.01061554, 0.010585, 0.01055396, 0.01053273, 0.01051689, 0.01050528, 0.01047862, 0.01046364, 0.01044716, 0.01043469, 0.01042838, 0.01042202", \
                        "0.01126521, 0.01118046, 0.01111289, 0.01096508, 0.01087521, 0.01078643, 0.01073554, 0.0106672, 0.0106086, 0.01057411, 0.01055058, 0.01053318, 0.01049815, 0.01047846, 0.01045693, 0.01044061, 0.01043233, 0.01042398", \
                        "0.01233397, 0.01213379, 0.01197213, 0.01161384, 0.01139391, 0.01117543, 0.01104057, 0.01088248, 0.01075655, 0.0106854, 0.01064007, 0.01060832, 0.01054836, 0.0105164, 0.01048234, 0.01045688, 0.01044405, 0.01043111", \
                        "0.01326453, 0.01300211, 0.01277737, 0.01225231, 0.01191719, 0.01157804, 0.01136623, 0.0111162, 0.01091278, 0.01080751, 0.01073797, 0.01069012, 0.01060236, 0.01055706, 0.01050993, 0.01047515, 0.01045765, 0.01043998", \
                        "0.01440941, 0.01428088, 0.01412793, 0.01354701, 0.0130201, 0.01246219, 0.0121005, 0.01165965, 0.01129189, 0.01109365, 0.01096999, 0.01088908, 0.01073304, 0.01065469, 0.01057518, 0.01051804, 0.0104897, 0.01046127", \
                        "0.01466833, 0.01463699, 0.01459219, 0.01434357, 0.01395942, 0.0132764, 0.01277629, 0.01218002, 0.01166707, 0.01138504, 0.01120714, 0.01108488, 0.01086745, 0.01075512, 0.01064201, 0.01056168, 0.01052223, 0.01048292", \
                        "0.01474448, 0.01474367, 0.01474218, 0.01472708, 0.01467972, 0.01448733, 0.01414314, 0.01330219, 0.01247751, 0.01203164, 0.01174274, 0.01154086, 0.01117001, 0.01098344, 0.01079814, 0.01066358, 0.01059796, 0.01053315", \
                        "0.01475833, 0.01475842, 0.01475846, 0.014758, 0.01475439, 0.01472643, 0.01464058, 0.01422458, 0.01325513, 0.01262993, 0.01224848, 0.01197816, 0.01147161, 0.01121211, 0.01095427, 0.01076594, 0.01067415, 0.01058362", \
                        "0.01476554, 0.01476573, 0.01476591, 0.0147664, 0.01476664, 0.01476466, 0.01475214, 0.01463703, 0.01407328, 0.01332617, 0.01279549, 0.01245291, 0.0118085, 0.01147124, 0.01112553, 0.0108835, 0.01076186, 0.01064184", \
                        "0.01476949, 0.01476969, 0.0147699, 0.01477049, 0.01477102, 0.01477158, 0.01477046, 0.0147442, 0.01450602, 0.01397588, 0.0133711, 0.01291036, 0.01213196, 0.01172383, 0.01129953, 0.010995, 0.01084923, 0.01070007", \
                        "0.01477101, 0.01477124, 0.01477147, 0.01477218, 0.01477283, 0.01477372, 0.01477428, 0.01476963, 0.01468205, 0.01438663, 0.01390903, 0.013402, 0.01244155, 0.01196898, 0.0114709, 0.01111525, 0.01093587, 0.01075769", \
                        "0.01477159, 0.01477185, 0.01477209, 0.01477284, 0.01477352, 0.01477451, 0.01477535, 0.01477555, 0.01474613, 0.0146, 0.01428702, 0.0138605, 0.01274199, 0.01220631, 0.01163925, 0.0112225, 0.01102135, 0.01081524", \
                        "0.01477204, 0.01477228, 0.01477251, 0.01477321, 0.01477388, 0.01477488, 0.01477578, 0.01477733, 0.01477688, 0.01475436, 0.01466878, 0.0144884, 0.01348256, 0.01272771, 0.01201452, 0.01147934, 0.01121076, 0.01094648", \
                        "0.01477213, 0.01477234, 0.01477255, 0.01477321, 0.01477382, 0.01477475, 0.01477561, 0.01477715, 0.01477905, 0.01477726, 0.01475883, 0.01470138, 0.01411502, 0.01327527, 0.01237055, 0.01172898, 0.01140155, 0.01107598", \
                        "0.01477223, 0.01477242, 0.01477261, 0.0147732, 0.01477376, 0.01477463, 0.01477543, 0.01477689, 0.0147789, 0.01478013, 0.01477742, 0.01476176, 0.01447863, 0.01381781, 0.01271343, 0.01197084, 0.01158833, 0.01119923", \
                        "0.01477216, 0.01477234, 0.01477251, 0.01477305, 0.01477356, 0.01477436, 0.01477511, 0.01477649, 0.01477842, 0.01478002, 0.01478063, 0.01477731, 0.01465329, 0.01422032, 0.01306871, 0.01220497, 0.01177108, 0.01132501" \
                    );
                }
                receiver_capacitance2_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01565604, 0.01517306, 0.0147557, 0.01381056, 0.01320101, 0.01256962, 0.01216834, 0.01169099, 0.01130504, 0.01110541, 0.01098226, 0.01089953, 0.01075435, 0.01068551, 0.01061633, 0.01056987, 0.01054782, 0.0105265", \
                        "0.0165214, 0.01640517, 0.01626188, 0.01560752, 0.0147695, 0.01369798, 0.01309205, 0.01237598, 0.011784, 0.01146864, 0.01127398, 0.01114215, 0.01090957, 0.01079493, 0.01068231, 0.01060478, 0.01056779, 0.01053191", \
                        "0.01625091, 0.01622451, 0.01619166, 0.0160313, 0.01575253, 0.01501176, 0.01412381, 0.01303535, 0.01225457, 0.01183444, 0.01157212, 0.01139317, 0.01107548, 0.01091739, 0.01076103, 0.01065278, 0.01060095, 0.01055056", \
                        "0.01565842, 0.01567788, 0.01569129, 0.01570674, 0.01569598, 0.01563681, 0.01549954, 0.01484858, 0.01337913, 0.01265372, 0.01224598, 0.01196625, 0.01145801, 0.01120434, 0.01095304, 0.01077525, 0.01068962, 0.01060605", \
                        "0.01524498, 0.01528764, 0.01532216, 0.01539627, 0.01543555, 0.01546097, 0.01545937, 0.01536545, 0.01472078, 0.01365322, 0.01292091, 0.01252395, 0.01183762, 0.01149211, 0.01114733, 0.01090173, 0.01078285, 0.01066647", \
                        "0.01472873, 0.01478859, 0.01483753, 0.01495316, 0.01503396, 0.01512434, 0.01518188, 0.015242, 0.01525982, 0.01514045, 0.01477787, 0.0141952, 0.01269681, 0.01213959, 0.0115854, 0.01119363, 0.01100023, 0.01080971", \
                        "0.01434475, 0.0144386, 0.01451396, 0.01468086, 0.01478482, 0.01489345, 0.0149678, 0.01506717, 0.01515257, 0.01518715, 0.01516863, 0.01505052, 0.01387328, 0.01279412, 0.01201557, 0.01147737, 0.01121534, 0.01095302", \
                        "0.0136162, 0.01376947, 0.01389538, 0.01418176, 0.01436273, 0.01454664, 0.01466266, 0.01480297, 0.01492649, 0.01500137, 0.01505237, 0.01508706, 0.01507006, 0.01464079, 0.01306839, 0.0121149, 0.01169491, 0.0112757", \
                        "0.01304277, 0.01322971, 0.01338735, 0.0137585, 0.01400112, 0.01425325, 0.01441462, 0.01460982, 0.01477457, 0.01486756, 0.01493005, 0.01497641, 0.01506604, 0.01506248, 0.01440601, 0.0127645, 0.01216173, 0.01159198", \
                        "0.01252558, 0.01272852, 0.01290508, 0.01333844, 0.01363381, 0.01394952, 0.0141558, 0.01440906, 0.01462428, 0.01474352, 0.01482067, 0.01487596, 0.01498679, 0.01504756, 0.01497509, 0.01382094, 0.01271434, 0.01194891", \
                        "0.01212562, 0.01232857, 0.01251082, 0.01297758, 0.01330934, 0.01367459, 0.01391846, 0.01422282, 0.01448507, 0.01463096, 0.01472465, 0.0147906, 0.01491828, 0.01499115, 0.01505166, 0.01461056, 0.0134716, 0.01230017", \
                        "0.01180924, 0.01200569, 0.01218674, 0.01266608, 0.01302126, 0.01342397, 0.01369892, 0.01404796, 0.01435328, 0.01452457, 0.01463471, 0.01471192, 0.01485824, 0.01493918, 0.01502968, 0.01493217, 0.0142248, 0.01266635", \
                        "0.01159965, 0.01173984, 0.01191285, 0.01239631, 0.01276469, 0.01319479, 0.013495, 0.01388288, 0.01422749, 0.01442269, 0.01454869, 0.01463708, 0.01480311, 0.01489259, 0.01499446, 0.01502539, 0.01468599, 0.01312624", \
                        "0.01145618, 0.01147937, 0.01152544, 0.01188812, 0.01227216, 0.01273607, 0.01307637, 0.01353424, 0.01395642, 0.01420114, 0.014361, 0.01447381, 0.01468548, 0.01479672, 0.01491806, 0.01501602, 0.0150132, 0.01428492", \
                        "0.01143716, 0.01144032, 0.01144729, 0.01155038, 0.01187192, 0.01235774, 0.01271882, 0.01322415, 0.01370784, 0.01399504, 0.01418504, 0.01432015, 0.01457532, 0.01470913, 0.01485145, 0.01496547, 0.01502314, 0.01484015", \
                        "0.01143228, 0.011433, 0.01143426, 0.01145488, 0.01157339, 0.01203934, 0.01241196, 0.01294733, 0.01347882, 0.01380222, 0.01401896, 0.01417433, 0.01447021, 0.01462608, 0.01479045, 0.01491807, 0.01498911, 0.01500036", \
                        "0.01142951, 0.01142988, 0.01143034, 0.01143485, 0.01146556, 0.01174377, 0.01214576, 0.0126992, 0.01326698, 0.01362093, 0.01386133, 0.01403506, 0.01436887, 0.01454595, 0.01473248, 0.01487447, 0.01495242, 0.01502407" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.01139856, 0.01286007, 0.01432403, 0.01904694, 0.02375269, 0.03134836, 0.03894026, 0.05412056, 0.07859991, 0.1030802, 0.1275595, 0.1520377, 0.230993, 0.309948, 0.4678547, 0.7225207, 0.9771838, 1.486512", \
                        "0.0113973, 0.01286141, 0.01432124, 0.01903624, 0.02375331, 0.0313733, 0.03895423, 0.05414246, 0.07862055, 0.1030997, 0.1275784, 0.1520559, 0.2310108, 0.3099656, 0.4678722, 0.7225377, 0.9772006, 1.486529", \
                        "0.01140015, 0.0128618, 0.01432296, 0.01903912, 0.02375506, 0.03135847, 0.03897982, 0.05416324, 0.07864059, 0.1031183, 0.1275978, 0.1520722, 0.2310293, 0.3099833, 0.4678884, 0.7225543, 0.9772178, 1.486546", \
                        "0.01351795, 0.01462706, 0.01578387, 0.01975313, 0.02397228, 0.03135192, 0.03895895, 0.05415082, 0.07868311, 0.103155, 0.1276367, 0.1521196, 0.2310737, 0.310025, 0.4679316, 0.7225939, 0.9772576, 1.486585", \
                        "0.0168502, 0.01771942, 0.01866681, 0.02209314, 0.02586361, 0.03241484, 0.03935168, 0.0541592, 0.07865944, 0.1032321, 0.1277015, 0.1521743, 0.2311207, 0.310065, 0.4679737, 0.7226366, 0.9772967, 1.486625", \
                        "0.02242791, 0.02392171, 0.02533198, 0.02946913, 0.03247434, 0.03778929, 0.04368456, 0.05657414, 0.07915435, 0.1031743, 0.1276888, 0.1523117, 0.2312325, 0.3101524, 0.4680771, 0.7227357, 0.9773942, 1.486716", \
                        "0.02713316, 0.02887508, 0.03050472, 0.03522729, 0.03940123, 0.04510832, 0.05012953, 0.06153356, 0.08220246, 0.1045637, 0.1279877, 0.1521886, 0.2313814, 0.3103137, 0.4681588, 0.7228368, 0.9774913, 1.486816", \
                        "0.03647725, 0.03875403, 0.04089003, 0.04697925, 0.05223336, 0.05964019, 0.06616768, 0.07752282, 0.09456666, 0.113894, 0.1347098, 0.1565164, 0.2315597, 0.3102661, 0.4684658, 0.7230688, 0.9776931, 1.48704", \
                        "0.04419454, 0.04698249, 0.04958108, 0.05696954, 0.06331548, 0.07212005, 0.07976742, 0.09302909, 0.1110016, 0.1278971, 0.1464686, 0.1663451, 0.2360949, 0.3111467, 0.4687951, 0.7233624, 0.9779142, 1.487289", \
                        "0.05182937, 0.05508903, 0.05814772, 0.0669115, 0.07439761, 0.08475942, 0.09372966, 0.1089919, 0.1295444, 0.1471587, 0.1637696, 0.1816534, 0.2460526, 0.3167796, 0.4685158, 0.7236985, 0.9781515, 1.487586", \
                        "0.05861275, 0.06227883, 0.06573697, 0.07565631, 0.08420875, 0.09604571, 0.1062371, 0.1235064, 0.1463495, 0.1658717, 0.183331, 0.1997323, 0.2594035, 0.3261431, 0.4716949, 0.7233949, 0.9785571, 1.487858", \
                        "0.06489022, 0.0688747, 0.07263432, 0.08356233, 0.09305414, 0.1062447, 0.1176002, 0.136804, 0.1619871, 0.1832147, 0.2020578, 0.219424, 0.2751622, 0.3383169, 0.4780872, 0.7244563, 0.978887, 1.488187", \
                        "0.0707978, 0.07506954, 0.07910736, 0.09086692, 0.1012012, 0.1156116, 0.1280728, 0.1491019, 0.1766019, 0.1995434, 0.2197595, 0.2382553, 0.2927146, 0.352697, 0.4869006, 0.7257103, 0.9790984, 1.488277", \
                        "0.08364434, 0.08838668, 0.09289958, 0.1062557, 0.1181067, 0.1349371, 0.1496324, 0.1745624, 0.2070258, 0.2338981, 0.2573675, 0.2785316, 0.33736, 0.3915328, 0.5143856, 0.7387948, 0.9809034, 1.489416", \
                        "0.09581674, 0.1009066, 0.1057665, 0.1203016, 0.1333774, 0.1520922, 0.1686591, 0.197048, 0.2341491, 0.2647378, 0.2912122, 0.3150491, 0.3802105, 0.4356956, 0.5491242, 0.7605102, 0.9922995, 1.490131", \
                        "0.1076125, 0.1129547, 0.1181121, 0.1335623, 0.147589, 0.1678997, 0.1860201, 0.2173604, 0.2586855, 0.292743, 0.3222589, 0.3485752, 0.4201336, 0.480143, 0.5891194, 0.7886573, 1.010654, 1.491516", \
                        "0.1191779, 0.1247261, 0.1300866, 0.1462693, 0.1611111, 0.1827285, 0.2021277, 0.2360993, 0.2812339, 0.3186445, 0.35098, 0.3798193, 0.4575975, 0.5219781, 0.6324684, 0.821701, 1.034559, 1.501151" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
