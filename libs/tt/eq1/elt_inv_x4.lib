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
                        "0.006791717, 0.007114067, 0.007421829, 0.008288497, 0.008967306, 0.01000977, 0.01102624, 0.01301859, 0.01618236, 0.01930813, 0.02244326, 0.02557285, 0.03565241, 0.04572204, 0.06585136, 0.09830657, 0.1307581, 0.1956584", \
                        "0.007818517, 0.008251505, 0.008659316, 0.009814404, 0.01080721, 0.01218949, 0.01339336, 0.01542817, 0.01859604, 0.02173926, 0.02487041, 0.02799559, 0.03805084, 0.04812275, 0.0682533, 0.1007102, 0.1331622, 0.1980632", \
                        "0.008478927, 0.009001961, 0.009490963, 0.01088784, 0.01209619, 0.01376861, 0.0152207, 0.01771516, 0.02103095, 0.02417173, 0.02724465, 0.0304284, 0.04045749, 0.05052795, 0.0706593, 0.1031157, 0.1355678, 0.2004689", \
                        "0.009281502, 0.00997546, 0.01062439, 0.01248664, 0.01409131, 0.01632276, 0.01826907, 0.02157692, 0.02597266, 0.02968771, 0.03295304, 0.03607089, 0.04612189, 0.05616704, 0.07621745, 0.1086691, 0.1411185, 0.2060187", \
                        "0.009523932, 0.01035955, 0.01114237, 0.01339057, 0.01533161, 0.01803561, 0.02037807, 0.02437366, 0.02968007, 0.03413337, 0.03805668, 0.04160619, 0.05178215, 0.06181558, 0.08178732, 0.1142336, 0.1466793, 0.2115735", \
                        "0.00896638, 0.01007871, 0.01111889, 0.01410828, 0.01669194, 0.02029612, 0.02342152, 0.02874908, 0.03576848, 0.04167994, 0.04684058, 0.05149115, 0.06426489, 0.07491908, 0.09493487, 0.1270968, 0.1595246, 0.2243965", \
                        "0.007509785, 0.008858531, 0.01012116, 0.01373865, 0.01686505, 0.02122611, 0.02500696, 0.03145139, 0.03994353, 0.04703571, 0.05327637, 0.05885975, 0.07414135, 0.08683918, 0.1080578, 0.1403298, 0.1724136, 0.2372491", \
                        "0.002319794, 0.004136384, 0.005831033, 0.01068818, 0.01487491, 0.02070356, 0.02575411, 0.03435939, 0.04567712, 0.05510521, 0.06333409, 0.07071802, 0.09090299, 0.1075389, 0.1350495, 0.1706104, 0.2028239, 0.2674185", \
                        "-0.00434375, -0.002130687, -6.3436e-05, 0.005855268, 0.01094764, 0.01803307, 0.02417031, 0.03459334, 0.04830165, 0.05971272, 0.06965677, 0.07856579, 0.1027776, 0.1228233, 0.1557192, 0.1980713, 0.2331484, 0.2975933", \
                        "-0.01310253, -0.0104836, -0.008035129, -0.001038232, 0.004982792, 0.01335885, 0.02059531, 0.03289345, 0.04903631, 0.06245693, 0.07414683, 0.08460352, 0.112986, 0.1363236, 0.1747919, 0.2240277, 0.264686, 0.3325201", \
                        "-0.02262091, -0.01964085, -0.01685461, -0.008890239, -0.002027704, 0.007506477, 0.01575109, 0.02974782, 0.04809751, 0.06334754, 0.07661161, 0.08847336, 0.1206155, 0.1470119, 0.1904203, 0.2458449, 0.291544, 0.3669344", \
                        "-0.03267272, -0.02936811, -0.02627732, -0.01742515, -0.009794653, 0.0008129345, 0.009977572, 0.02553954, 0.04593877, 0.06287117, 0.0775744, 0.09073241, 0.1263752, 0.1555713, 0.2033578, 0.2646736, 0.3149726, 0.3978859", \
                        "-0.04312848, -0.03952171, -0.03615119, -0.02648041, -0.01814235, -0.006537236, 0.003492435, 0.02051715, 0.04282831, 0.06132847, 0.0774213, 0.09177243, 0.1306706, 0.1624951, 0.2145575, 0.2812107, 0.3358107, 0.4256772", \
                        "-0.06831105, -0.06409546, -0.06014407, -0.04879843, -0.03898094, -0.02531667, -0.01347633, 0.006628636, 0.03297042, 0.05480537, 0.07377694, 0.09069962, 0.1364546, 0.1738368, 0.2348381, 0.3124786, 0.376383, 0.4808726", \
                        "-0.09454491, -0.08980539, -0.08535824, -0.07254676, -0.06144261, -0.04593801, -0.03249369, -0.009611261, 0.02035557, 0.0452052, 0.06677293, 0.08603446, 0.1380179, 0.1804148, 0.2495593, 0.3373005, 0.4093847, 0.5270532", \
                        "-0.1215021, -0.1162955, -0.1114122, -0.09729441, -0.08502672, -0.06787395, -0.05297209, -0.02757836, 0.005748116, 0.03336579, 0.05733119, 0.07872421, 0.1364812, 0.1835493, 0.2601523, 0.3572702, 0.4365397, 0.5666799", \
                        "-0.1489853, -0.1433763, -0.1380911, -0.1228031, -0.1094837, -0.09079949, -0.07456559, -0.04685368, -0.01041959, 0.01977473, 0.04601144, 0.06939903, 0.1325218, 0.1839423, 0.2675919, 0.3734623, 0.4597474, 0.6007351" \
                    );
                }
                cell_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01908625, 0.02032754, 0.02155548, 0.02544449, 0.02924697, 0.0352597, 0.04115355, 0.05269009, 0.07083979, 0.08865997, 0.1062895, 0.1238007, 0.1798581, 0.2356099, 0.3467714, 0.525718, 0.7045251, 1.062006", \
                        "0.02183712, 0.02301584, 0.02418784, 0.02792012, 0.03159889, 0.03745102, 0.04322979, 0.05464482, 0.07275703, 0.09061885, 0.108314, 0.1258936, 0.1821443, 0.238031, 0.3493584, 0.5284415, 0.7073208, 1.064876", \
                        "0.02479622, 0.02593785, 0.02707437, 0.03071303, 0.03431542, 0.04006829, 0.04576551, 0.05705447, 0.07506926, 0.09290287, 0.1106043, 0.1282079, 0.1845558, 0.2405316, 0.3519852, 0.5311829, 0.7101266, 1.067751", \
                        "0.03190343, 0.03298748, 0.03406759, 0.03755798, 0.041047, 0.04665482, 0.0522377, 0.06334728, 0.08114484, 0.09884488, 0.1164884, 0.1340706, 0.1904636, 0.2465352, 0.3581704, 0.5375657, 0.7166315, 1.074395", \
                        "0.03755021, 0.03906921, 0.04050378, 0.04463917, 0.0480457, 0.0535508, 0.05905882, 0.07005053, 0.08770965, 0.1053052, 0.1228398, 0.1403688, 0.1967009, 0.2527893, 0.3645038, 0.5440269, 0.7231837, 1.081062", \
                        "0.04859238, 0.05058616, 0.05246211, 0.05790287, 0.06267245, 0.06942645, 0.07525188, 0.0860469, 0.1034927, 0.1209289, 0.1383512, 0.1557528, 0.2117904, 0.26779, 0.3795117, 0.5591552, 0.7384423, 1.096508", \
                        "0.05802403, 0.06042736, 0.06268647, 0.06922967, 0.07494396, 0.08300865, 0.09009432, 0.1023699, 0.1196507, 0.1369737, 0.1543074, 0.1716374, 0.2274839, 0.2832733, 0.3948939, 0.5745379, 0.7538745, 1.112051", \
                        "0.07653157, 0.07971132, 0.08270372, 0.09137211, 0.09894156, 0.109593, 0.1189138, 0.1349642, 0.156418, 0.1745429, 0.1917245, 0.2089208, 0.2644837, 0.3200542, 0.4311946, 0.6106094, 0.7899177, 1.14817", \
                        "0.09271133, 0.09649003, 0.1000538, 0.110426, 0.1195198, 0.1323315, 0.1435479, 0.1628342, 0.1885085, 0.2101715, 0.2292776, 0.2466448, 0.3019531, 0.3573581, 0.4683051, 0.6471598, 0.8263971, 1.184583", \
                        "0.1099399, 0.114258, 0.1183434, 0.1303005, 0.1408412, 0.1557659, 0.1688664, 0.1914088, 0.2214053, 0.2466284, 0.2688039, 0.2888297, 0.3454221, 0.4006738, 0.5113654, 0.6900287, 0.8687741, 1.226824", \
                        "0.1262976, 0.1310471, 0.1355607, 0.1488144, 0.1605664, 0.1772882, 0.1920189, 0.2174489, 0.2513086, 0.2797655, 0.3047408, 0.3272393, 0.3890571, 0.4441756, 0.5546587, 0.7331396, 0.9116857, 1.269242", \
                        "0.142092, 0.1472123, 0.1520797, 0.1664371, 0.1792273, 0.1975002, 0.2136692, 0.2416635, 0.2790451, 0.3104726, 0.3380423, 0.362841, 0.4307887, 0.4877984, 0.5981111, 0.7763688, 0.9547943, 1.311862", \
                        "0.1574946, 0.1629336, 0.1681137, 0.1834257, 0.197115, 0.2167649, 0.234207, 0.2645275, 0.3051284, 0.3393149, 0.3692779, 0.3962459, 0.4699937, 0.5312632, 0.6416631, 0.8197151, 0.9980351, 1.354747", \
                        "0.1919762, 0.1980377, 0.2038133, 0.2209665, 0.2363928, 0.2586875, 0.2786296, 0.313546, 0.3606781, 0.400534, 0.4355307, 0.4670045, 0.5529785, 0.6241072, 0.742281, 0.9199231, 1.09794, 1.4544", \
                        "0.2255012, 0.2320658, 0.2383393, 0.2569992, 0.2738413, 0.2982915, 0.3202714, 0.3590142, 0.4117009, 0.4564854, 0.4959099, 0.5314381, 0.6284017, 0.7084901, 0.8407407, 1.020419, 1.198181, 1.554288", \
                        "0.2583695, 0.2653721, 0.2720737, 0.2920233, 0.3100789, 0.3363708, 0.3600914, 0.4020897, 0.4596019, 0.5087423, 0.5521354, 0.5912803, 0.6983299, 0.7867061, 0.9322708, 1.121163, 1.298617, 1.65443", \
                        "0.2907823, 0.2981677, 0.3052312, 0.3263251, 0.3454452, 0.3733482, 0.3985899, 0.4434592, 0.5052191, 0.5582681, 0.6052229, 0.6477044, 0.7640105, 0.8600796, 1.018171, 1.22147, 1.399299, 1.754674" \
                    );
                }
                fall_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.002896609, 0.003035084, 0.003178952, 0.003735375, 0.004361296, 0.005452519, 0.006603996, 0.009067015, 0.01313488, 0.01720954, 0.02126755, 0.02533333, 0.03843218, 0.05153445, 0.07773683, 0.1199977, 0.1622579, 0.2467778", \
                        "0.003783788, 0.004054145, 0.00431034, 0.005076303, 0.005764478, 0.006625731, 0.007575455, 0.009663959, 0.01332901, 0.01720781, 0.02126567, 0.02533293, 0.03844232, 0.05154972, 0.0777472, 0.1200082, 0.1622685, 0.246788", \
                        "0.004642017, 0.004955163, 0.005256374, 0.006135287, 0.00691665, 0.00805577, 0.009055074, 0.01084244, 0.01414263, 0.01772829, 0.02154648, 0.02538406, 0.03846664, 0.05155873, 0.07776313, 0.1200219, 0.1622783, 0.2467969", \
                        "0.006499407, 0.00689801, 0.007271101, 0.008372248, 0.009345735, 0.01075098, 0.01199897, 0.01422362, 0.01720661, 0.02019277, 0.02344778, 0.02688887, 0.03882965, 0.05156097, 0.07780902, 0.1200523, 0.1623034, 0.2468261", \
                        "0.008193015, 0.008668277, 0.0091161, 0.0104087, 0.01155015, 0.0131775, 0.01462829, 0.01719303, 0.02068319, 0.02369427, 0.02649853, 0.02955422, 0.0404403, 0.05232734, 0.07785624, 0.1200925, 0.1623303, 0.2468513", \
                        "0.01171238, 0.01234102, 0.012932, 0.01461938, 0.01608805, 0.01815862, 0.0199906, 0.02319311, 0.02757376, 0.0313141, 0.03467961, 0.0377499, 0.04687308, 0.05710195, 0.07986055, 0.1203114, 0.1624079, 0.2469084", \
                        "0.01491583, 0.01567618, 0.01638102, 0.01840817, 0.02015958, 0.02261647, 0.02477249, 0.02853283, 0.03362143, 0.03799212, 0.04185344, 0.04541247, 0.05535964, 0.06430726, 0.08477423, 0.1222105, 0.1628011, 0.2470364", \
                        "0.02163856, 0.02265179, 0.02359194, 0.02626214, 0.02855521, 0.03176399, 0.03455753, 0.03937122, 0.04583796, 0.05136619, 0.05629657, 0.06076568, 0.07317975, 0.08375827, 0.1018331, 0.1336299, 0.1695355, 0.2479976", \
                        "0.02782788, 0.02905246, 0.03018705, 0.03340595, 0.03615556, 0.03998629, 0.04332174, 0.04903778, 0.05667632, 0.06317716, 0.0689257, 0.07415817, 0.08875064, 0.1009579, 0.1217159, 0.1505565, 0.1826117, 0.254921", \
                        "0.03454305, 0.03597624, 0.03731564, 0.04109164, 0.04431734, 0.04877743, 0.05264973, 0.05927126, 0.06810074, 0.07557841, 0.08216994, 0.08819116, 0.1048064, 0.1188767, 0.1424224, 0.1736851, 0.2022622, 0.2682316", \
                        "0.04095512, 0.04257319, 0.04408772, 0.04835855, 0.05202253, 0.05707404, 0.06143149, 0.06888725, 0.07875785, 0.08711958, 0.09447948, 0.1011752, 0.1196909, 0.1352918, 0.1613731, 0.1959645, 0.2251601, 0.2854877", \
                        "0.0471187, 0.04891971, 0.05059001, 0.05532773, 0.05938941, 0.06497475, 0.06979673, 0.07800587, 0.08887137, 0.09803861, 0.1061124, 0.1134329, 0.1336386, 0.1506541, 0.1792504, 0.2166524, 0.2483566, 0.3056944", \
                        "0.05308903, 0.055049, 0.05686834, 0.06205806, 0.06648586, 0.0725875, 0.07783861, 0.0867563, 0.09854314, 0.1084522, 0.1171758, 0.1250857, 0.1468528, 0.1651636, 0.1959245, 0.2360819, 0.2700754, 0.3279817", \
                        "0.06633647, 0.06861512, 0.07074243, 0.07684167, 0.08205615, 0.08923189, 0.0954264, 0.10589, 0.1196232, 0.1311206, 0.1412194, 0.1503334, 0.1754027, 0.1964687, 0.2316871, 0.2778283, 0.3164303, 0.3817451", \
                        "0.07902387, 0.08156892, 0.08398306, 0.09087014, 0.09680074, 0.104983, 0.1120181, 0.1238908, 0.1393912, 0.1523652, 0.1636676, 0.1739185, 0.2019895, 0.2254409, 0.2646918, 0.3159471, 0.3588468, 0.431124", \
                        "0.09131126, 0.09411791, 0.0967377, 0.1043573, 0.1109114, 0.1200303, 0.1278606, 0.1410538, 0.1582686, 0.1725606, 0.1850517, 0.1962343, 0.227081, 0.2527416, 0.2956565, 0.3516807, 0.3985866, 0.4770474", \
                        "0.1033452, 0.1063498, 0.1091905, 0.1174292, 0.1245996, 0.1345154, 0.1431135, 0.1575426, 0.1763692, 0.1919452, 0.2054715, 0.2176711, 0.2510067, 0.278804, 0.3250952, 0.3854516, 0.4359671, 0.5207901" \
                    );
                }
                receiver_capacitance1_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01056353, 0.01057418, 0.01058417, 0.01061171, 0.01067081, 0.01068005, 0.0107212, 0.01079007, 0.01087283, 0.01093169, 0.01097503, 0.01100802, 0.011075, 0.01113411, 0.01115162, 0.01118072, 0.01119517, 0.01120953", \
                        "0.01082436, 0.01083092, 0.01083706, 0.01085398, 0.01086747, 0.01088392, 0.01089665, 0.01093195, 0.01097958, 0.01101636, 0.01104544, 0.01108565, 0.01111999, 0.01115054, 0.01118495, 0.01121151, 0.01122509, 0.01123884", \
                        "0.01095282, 0.01095738, 0.01096166, 0.01097354, 0.01098317, 0.01099507, 0.01100353, 0.01101422, 0.01104348, 0.01106862, 0.01108923, 0.01110643, 0.01114623, 0.01117155, 0.01120153, 0.01122573, 0.01123846, 0.0112516", \
                        "0.01109583, 0.0111014, 0.01110063, 0.01110722, 0.01111277, 0.01111949, 0.01112451, 0.01113087, 0.01113426, 0.01113793, 0.01114924, 0.01115895, 0.01118311, 0.01120013, 0.01122228, 0.01124189, 0.01125286, 0.01126466", \
                        "0.01116594, 0.01116745, 0.01116891, 0.01117304, 0.01117663, 0.01118082, 0.01118401, 0.01118822, 0.01118981, 0.0111882, 0.01118527, 0.0111896, 0.01120582, 0.01121788, 0.01123465, 0.01125068, 0.01126016, 0.01127077", \
                        "0.01124469, 0.01124506, 0.01124542, 0.01124659, 0.01124765, 0.01124911, 0.01125029, 0.01125191, 0.01125204, 0.01125078, 0.01124851, 0.0112458, 0.01123625, 0.01124266, 0.01125231, 0.01126275, 0.01126961, 0.01127796", \
                        "0.01128273, 0.01128265, 0.01128258, 0.01128258, 0.01128259, 0.01128292, 0.01128321, 0.01128397, 0.01128284, 0.01128148, 0.0112797, 0.01127757, 0.0112673, 0.01125712, 0.01126326, 0.01127039, 0.01127545, 0.01128206", \
                        "0.01132477, 0.01132437, 0.01132398, 0.01132306, 0.01132223, 0.01132132, 0.01132053, 0.01131917, 0.01131733, 0.01132618, 0.01131399, 0.01131234, 0.01130527, 0.01129794, 0.01128209, 0.01128131, 0.01128399, 0.01128793", \
                        "0.01134461, 0.01134412, 0.01134365, 0.01134459, 0.01134141, 0.01134012, 0.01133897, 0.01133698, 0.01133477, 0.01133294, 0.0113313, 0.01132979, 0.01132381, 0.01131804, 0.01130631, 0.01128797, 0.0112894, 0.0112918", \
                        "0.01135779, 0.01135733, 0.01135688, 0.01135565, 0.01135452, 0.01135309, 0.0113518, 0.01135336, 0.01134698, 0.01134487, 0.01134303, 0.01134138, 0.01133608, 0.01133129, 0.01132228, 0.01130645, 0.01129375, 0.01129658", \
                        "0.01136604, 0.01136564, 0.01136523, 0.01136403, 0.01136291, 0.01136144, 0.0113601, 0.01135773, 0.01135506, 0.01135283, 0.0113509, 0.01134917, 0.01134428, 0.01134007, 0.01133249, 0.01131937, 0.01130659, 0.01130945", \
                        "0.01137267, 0.01137225, 0.01137183, 0.01137061, 0.01136945, 0.01136794, 0.01136654, 0.01136398, 0.011361, 0.01135864, 0.01136145, 0.01135487, 0.01135026, 0.01134641, 0.01133978, 0.01132823, 0.01131722, 0.01131859", \
                        "0.01137787, 0.01137746, 0.01137706, 0.01137585, 0.01137469, 0.01137462, 0.01137176, 0.01136918, 0.01136623, 0.0113637, 0.01136143, 0.01135949, 0.01135488, 0.0113513, 0.01134531, 0.01133493, 0.01132518, 0.01132562", \
                        "0.01138605, 0.01138569, 0.01138533, 0.01138425, 0.01138321, 0.0113818, 0.01138047, 0.01137872, 0.0113761, 0.01137255, 0.01137032, 0.0113683, 0.0113635, 0.01135967, 0.0113535, 0.01134487, 0.01133713, 0.01133705", \
                        "0.01139115, 0.01139082, 0.0113905, 0.01138953, 0.0113886, 0.01138731, 0.01138608, 0.0113838, 0.01138099, 0.01137853, 0.01137633, 0.01137434, 0.01136962, 0.01136584, 0.0113599, 0.01135183, 0.01134509, 0.01134453", \
                        "0.01139463, 0.01139433, 0.01139404, 0.01139317, 0.01139232, 0.01139113, 0.01138999, 0.01138786, 0.0113852, 0.01138284, 0.0113807, 0.01137875, 0.01137417, 0.01137047, 0.01136465, 0.01135727, 0.01135113, 0.01134998", \
                        "0.01139715, 0.01139689, 0.01139662, 0.01139582, 0.01139635, 0.01139393, 0.01139287, 0.01139088, 0.01138923, 0.0113861, 0.01138404, 0.01138215, 0.0113777, 0.01137411, 0.01136841, 0.01136144, 0.01135589, 0.01135437" \
                    );
                }
                receiver_capacitance1_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.008730465, 0.008838398, 0.008945951, 0.009232862, 0.009456268, 0.009720357, 0.009905298, 0.01014044, 0.01033843, 0.01042704, 0.01049462, 0.01054015, 0.01062009, 0.01067739, 0.01069567, 0.01072091, 0.01073284, 0.01074432", \
                        "0.009314934, 0.009368992, 0.009425708, 0.009591936, 0.009736557, 0.009923418, 0.01006391, 0.01025392, 0.0104244, 0.01051737, 0.01057375, 0.01061063, 0.01066549, 0.01070107, 0.01073576, 0.01075941, 0.01077061, 0.01078142", \
                        "0.009741048, 0.009762395, 0.009786769, 0.009874422, 0.009965449, 0.01009199, 0.01019485, 0.01034853, 0.01048523, 0.01056618, 0.01058807, 0.01065082, 0.01068989, 0.01072249, 0.01075455, 0.01077657, 0.01078705, 0.01079719", \
                        "0.01041318, 0.0103933, 0.01037949, 0.01036237, 0.01036908, 0.01040009, 0.01044149, 0.01051253, 0.01059551, 0.0106493, 0.01068552, 0.01071099, 0.01075603, 0.01077544, 0.01077762, 0.01079593, 0.01080476, 0.01081337", \
                        "0.01085855, 0.01081558, 0.01078077, 0.0107058, 0.01066561, 0.01063834, 0.01063343, 0.01064737, 0.0106865, 0.01071635, 0.010739, 0.01075605, 0.0107886, 0.01080388, 0.01079234, 0.01080703, 0.01081425, 0.01082138", \
                        "0.01140663, 0.01134647, 0.01129732, 0.01118065, 0.01109967, 0.01101161, 0.0109498, 0.01088857, 0.01085029, 0.01084248, 0.01083956, 0.0108398, 0.01084505, 0.01084927, 0.01085245, 0.01082494, 0.01082857, 0.01083235", \
                        "0.01180406, 0.01171004, 0.01163446, 0.0114673, 0.01136254, 0.01125339, 0.01117785, 0.01107752, 0.01099276, 0.0109462, 0.01092518, 0.01091043, 0.01089158, 0.01088476, 0.01087909, 0.01087254, 0.0108406, 0.01084083", \
                        "0.01254618, 0.01239279, 0.01226678, 0.0119801, 0.01179881, 0.01161448, 0.01149813, 0.01135704, 0.01123261, 0.01115728, 0.01110429, 0.01106737, 0.01100235, 0.0109686, 0.01093712, 0.01091498, 0.01090272, 0.0108862", \
                        "0.01312543, 0.01293842, 0.0127807, 0.0124093, 0.01216639, 0.01191399, 0.01175228, 0.0115564, 0.0113909, 0.0112973, 0.01123391, 0.01118671, 0.01109118, 0.01104314, 0.01099043, 0.01095194, 0.01093255, 0.01091097", \
                        "0.01364635, 0.01344334, 0.0132667, 0.01283313, 0.01253752, 0.01222157, 0.01201501, 0.01176115, 0.01154532, 0.01142546, 0.01134765, 0.01129159, 0.01117904, 0.0111132, 0.01104469, 0.01099043, 0.01096298, 0.01093404", \
                        "0.01404855, 0.01384553, 0.0136632, 0.01319624, 0.01286426, 0.01249883, 0.01225473, 0.01194983, 0.01168706, 0.0115406, 0.01144637, 0.01137979, 0.01125081, 0.01117634, 0.01109395, 0.01102601, 0.01099102, 0.01095461", \
                        "0.01436617, 0.01416981, 0.01398874, 0.01350923, 0.01315435, 0.01275098, 0.01247584, 0.01212632, 0.01182054, 0.01164874, 0.01153807, 0.01146031, 0.01131279, 0.0112307, 0.01113407, 0.01105928, 0.01101747, 0.0109738", \
                        "0.01457698, 0.01443638, 0.01426347, 0.01378007, 0.0134115, 0.01298127, 0.01268086, 0.01229255, 0.01194753, 0.01175187, 0.01162537, 0.01153647, 0.01136942, 0.01127894, 0.01117436, 0.01109039, 0.0110425, 0.01099197", \
                        "0.01472273, 0.01469929, 0.01465285, 0.01428957, 0.01390568, 0.01344169, 0.01310122, 0.01264297, 0.01222048, 0.01197537, 0.0118151, 0.01170187, 0.01148937, 0.01137726, 0.01125414, 0.0111504, 0.01109575, 0.01103114", \
                        "0.01474285, 0.01473958, 0.01473248, 0.01462851, 0.01430653, 0.013821, 0.01345977, 0.01295411, 0.01247016, 0.01218261, 0.01199225, 0.01185677, 0.01160089, 0.01146633, 0.01132246, 0.01120637, 0.01114317, 0.01106738", \
                        "0.01474852, 0.01474772, 0.01474637, 0.01472543, 0.01460582, 0.01414011, 0.01376918, 0.01323172, 0.01270003, 0.01237632, 0.01215924, 0.01200354, 0.01170703, 0.01155047, 0.0113847, 0.01125555, 0.01118196, 0.01110098", \
                        "0.01475177, 0.0147513, 0.01475077, 0.01474605, 0.0147149, 0.01443524, 0.0140357, 0.01348146, 0.01291235, 0.01255812, 0.01231741, 0.01214336, 0.01180899, 0.01163129, 0.01144345, 0.01130017, 0.0112208, 0.01112764" \
                    );
                }
                receiver_capacitance2_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.0104154, 0.01042953, 0.01044215, 0.01047463, 0.0104963, 0.01051361, 0.01052107, 0.0105221, 0.01051163, 0.0104996, 0.01048919, 0.01048063, 0.0104621, 0.01045283, 0.01043978, 0.01043114, 0.01042682, 0.01042249", \
                        "0.01082088, 0.01078779, 0.01076142, 0.01070413, 0.01066989, 0.01063668, 0.01061561, 0.010585, 0.01055396, 0.01053273, 0.01051689, 0.01050528, 0.01047862, 0.01046364, 0.01044716, 0.01043469, 0.01042838, 0.01042202", \
                        "0.01126521, 0.01118046, 0.01111287, 0.0109651, 0.01087521, 0.01078642, 0.01073184, 0.01066725, 0.0106086, 0.01057411, 0.01055058, 0.01053318, 0.01049815, 0.01047846, 0.01045693, 0.01044061, 0.01043233, 0.01042398", \
                        "0.012334, 0.01213385, 0.01197222, 0.01161396, 0.01139402, 0.01117559, 0.01104062, 0.01088243, 0.01075435, 0.0106854, 0.01064007, 0.01060832, 0.01054836, 0.0105164, 0.01048234, 0.01045688, 0.01044405, 0.01043111", \
                        "0.01326443, 0.01300209, 0.01277736, 0.01225234, 0.01191721, 0.01157809, 0.01136629, 0.01111617, 0.01091282, 0.01080513, 0.01073785, 0.01069012, 0.01060236, 0.01055706, 0.01050993, 0.01047515, 0.01045765, 0.01043998", \
                        "0.01440934, 0.01428081, 0.01412786, 0.01354699, 0.01302005, 0.01246224, 0.01210059, 0.01165974, 0.01129204, 0.01109377, 0.01097001, 0.01088524, 0.01073304, 0.01065469, 0.01057518, 0.01051804, 0.0104897, 0.01046127", \
                        "0.01466832, 0.01463696, 0.01459214, 0.01434346, 0.01395926, 0.01327634, 0.01277629, 0.01218002, 0.01166716, 0.01138512, 0.01120718, 0.01108482, 0.01086469, 0.01075512, 0.01064201, 0.01056168, 0.01052223, 0.01048292", \
                        "0.01474451, 0.0147437, 0.01474222, 0.0147271, 0.0146797, 0.01448728, 0.0141431, 0.01330214, 0.01247759, 0.01203176, 0.01174284, 0.01154093, 0.0111702, 0.01098351, 0.01079754, 0.01066358, 0.01059796, 0.01053315", \
                        "0.01475838, 0.01475847, 0.01475853, 0.01475805, 0.01475443, 0.01472643, 0.01464056, 0.01422445, 0.01325498, 0.01262998, 0.01224851, 0.01197818, 0.01147174, 0.01121222, 0.01094994, 0.01076594, 0.01067415, 0.01058362", \
                        "0.01476558, 0.01476578, 0.01476596, 0.01476644, 0.01476668, 0.01476467, 0.01475215, 0.014637, 0.01407323, 0.01332614, 0.01279549, 0.01245297, 0.01180866, 0.01147139, 0.01112555, 0.01088063, 0.01076186, 0.01064184", \
                        "0.01476955, 0.01476973, 0.01476993, 0.01477053, 0.01477106, 0.01477159, 0.01477048, 0.01474421, 0.01450599, 0.01397583, 0.01337101, 0.01291042, 0.01213208, 0.01172399, 0.01129959, 0.01099506, 0.01084699, 0.01070007", \
                        "0.01477104, 0.01477128, 0.01477151, 0.01477222, 0.01477287, 0.01477374, 0.01477431, 0.01476967, 0.01468205, 0.01438659, 0.01390895, 0.01340191, 0.01244161, 0.01196909, 0.01147092, 0.01110929, 0.01093199, 0.01075769", \
                        "0.01477164, 0.0147719, 0.01477215, 0.01477289, 0.01477358, 0.01477455, 0.01477539, 0.01477561, 0.01474611, 0.01459993, 0.01428695, 0.01386027, 0.01274195, 0.01220638, 0.01163925, 0.01122257, 0.01101688, 0.01081448", \
                        "0.01477208, 0.01477231, 0.01477255, 0.01477325, 0.01477392, 0.0147749, 0.0147758, 0.01477736, 0.01477689, 0.01475434, 0.01466876, 0.01448832, 0.01348254, 0.01272768, 0.01201453, 0.01147949, 0.01121095, 0.01094339", \
                        "0.01477217, 0.01477239, 0.0147726, 0.01477324, 0.01477386, 0.01477478, 0.01477564, 0.01477719, 0.01477906, 0.01477727, 0.01475884, 0.01470137, 0.01411494, 0.01327514, 0.01237061, 0.01172908, 0.01140171, 0.01107183", \
                        "0.01477228, 0.01477246, 0.01477265, 0.01477324, 0.01477381, 0.01477466, 0.01477546, 0.01477694, 0.01477892, 0.01478015, 0.01477744, 0.01476179, 0.01447859, 0.01381776, 0.01271346, 0.01197099, 0.01158857, 0.01119924", \
                        "0.01477221, 0.01477238, 0.01477255, 0.0147731, 0.01477362, 0.0147744, 0.01477515, 0.01477654, 0.01477845, 0.01478005, 0.01478067, 0.01477735, 0.01465326, 0.01422025, 0.01306864, 0.01220512, 0.01177124, 0.01132493" \
                    );
                }
                receiver_capacitance2_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01565605, 0.01517107, 0.01475573, 0.01381058, 0.01320101, 0.01256962, 0.01216834, 0.01169099, 0.01130504, 0.01110541, 0.01098226, 0.01089953, 0.01075435, 0.01068551, 0.01061633, 0.01056987, 0.01054782, 0.0105265", \
                        "0.01652036, 0.01640364, 0.016262, 0.01560767, 0.01476957, 0.01369796, 0.01309205, 0.01237598, 0.011784, 0.01146864, 0.01127398, 0.01114215, 0.01090957, 0.01079493, 0.01068231, 0.01060478, 0.01056779, 0.01053191", \
                        "0.01625061, 0.01622415, 0.01619118, 0.0160302, 0.01575265, 0.01501189, 0.01412385, 0.01303534, 0.01225456, 0.01183444, 0.01157507, 0.01139317, 0.01107548, 0.01091739, 0.01076103, 0.01065278, 0.01060095, 0.01055056", \
                        "0.01565841, 0.01567785, 0.01569122, 0.01570661, 0.01569575, 0.01563617, 0.01549957, 0.01484866, 0.01337904, 0.01265373, 0.01224598, 0.01196624, 0.01145801, 0.01120434, 0.01095304, 0.01077525, 0.01068962, 0.01060605", \
                        "0.01524508, 0.01528772, 0.0153222, 0.01539626, 0.01543549, 0.01546084, 0.01545913, 0.0153643, 0.01472085, 0.01365326, 0.01292094, 0.01252394, 0.0118376, 0.01149211, 0.01114733, 0.01090173, 0.01078285, 0.01066647", \
                        "0.01472872, 0.01478866, 0.01483758, 0.01495365, 0.01503404, 0.01512136, 0.0151824, 0.01524169, 0.01525943, 0.01514049, 0.01477794, 0.01419531, 0.01269675, 0.01213958, 0.01158541, 0.01119363, 0.01100023, 0.01080971", \
                        "0.01434492, 0.01443874, 0.01451415, 0.01468082, 0.01478509, 0.01489365, 0.01496861, 0.0150677, 0.01515058, 0.01518819, 0.01516847, 0.01505064, 0.01387279, 0.01279437, 0.01201558, 0.01147737, 0.01121534, 0.01095302", \
                        "0.01361651, 0.01376975, 0.01389561, 0.01418192, 0.01436282, 0.01454672, 0.01466264, 0.01480283, 0.01492627, 0.01500057, 0.01505236, 0.01508684, 0.01506984, 0.01464099, 0.01306838, 0.01211491, 0.01169499, 0.0112757", \
                        "0.01304323, 0.01323011, 0.01338772, 0.01375878, 0.01400134, 0.01425337, 0.01441469, 0.01460979, 0.01477449, 0.01486728, 0.01492984, 0.0149762, 0.01506605, 0.01506255, 0.01440624, 0.0127643, 0.01216173, 0.01159198", \
                        "0.01252609, 0.01272898, 0.01290552, 0.01333878, 0.01363409, 0.01394971, 0.01415594, 0.01440913, 0.01462429, 0.01474345, 0.01482057, 0.01487594, 0.01498673, 0.01504732, 0.01497512, 0.01382088, 0.01271426, 0.01194891", \
                        "0.01212618, 0.0123291, 0.01251132, 0.012978, 0.01330971, 0.01367486, 0.01391865, 0.01422294, 0.0144851, 0.01463096, 0.01472456, 0.01479052, 0.0149181, 0.01499097, 0.01505161, 0.01461067, 0.01347159, 0.01230016", \
                        "0.01181012, 0.01200637, 0.01218734, 0.01266658, 0.01302171, 0.01342429, 0.01369916, 0.01404812, 0.01435333, 0.01452458, 0.01463467, 0.01471186, 0.01485818, 0.01493905, 0.01502953, 0.01493225, 0.01422485, 0.0126664", \
                        "0.01160043, 0.01174093, 0.01191374, 0.01239689, 0.01276522, 0.01319517, 0.01349533, 0.0138831, 0.0142276, 0.01442272, 0.01454869, 0.01463705, 0.01480302, 0.01489245, 0.01499433, 0.01502539, 0.01468609, 0.0131264", \
                        "0.01145632, 0.01147967, 0.01152602, 0.01188909, 0.01227276, 0.01273653, 0.01307676, 0.01353454, 0.01395657, 0.01420123, 0.01436104, 0.01447382, 0.01468541, 0.01479662, 0.01491792, 0.01501585, 0.01501322, 0.01428503", \
                        "0.0114372, 0.01144038, 0.0114474, 0.01155117, 0.01187296, 0.01235827, 0.01271929, 0.01322453, 0.01370806, 0.01399519, 0.01418516, 0.0143202, 0.01457531, 0.01470907, 0.01485132, 0.01496532, 0.01502315, 0.01484022", \
                        "0.01143232, 0.01143304, 0.01143431, 0.01145507, 0.01157449, 0.01204001, 0.01241251, 0.01294779, 0.01347909, 0.01380241, 0.01401912, 0.01417443, 0.01447021, 0.01462603, 0.01479034, 0.0149179, 0.01498897, 0.01500039", \
                        "0.01142954, 0.01142992, 0.01143038, 0.01143491, 0.01146591, 0.01174537, 0.01214647, 0.01269974, 0.01326733, 0.01362118, 0.01386153, 0.01403521, 0.01436891, 0.01454593, 0.01473238, 0.01487434, 0.01495227, 0.01502364" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.01139841, 0.01285929, 0.01432321, 0.01903819, 0.02375365, 0.03134836, 0.03894026, 0.05412056, 0.07859991, 0.1030802, 0.1275595, 0.1520377, 0.230993, 0.309948, 0.4678547, 0.7225207, 0.9771838, 1.486512", \
                        "0.01139777, 0.01286158, 0.01432312, 0.01903786, 0.02375448, 0.03135767, 0.038959, 0.05414246, 0.07862055, 0.1030997, 0.1275784, 0.1520559, 0.2310108, 0.3099656, 0.4678722, 0.7225377, 0.9772006, 1.486529", \
                        "0.01139956, 0.01286174, 0.01432364, 0.0190366, 0.02375354, 0.03135787, 0.03895482, 0.05416028, 0.07864059, 0.1031183, 0.1275978, 0.1520722, 0.2310293, 0.3099833, 0.4678884, 0.7225543, 0.9772178, 1.486546", \
                        "0.01351937, 0.01462704, 0.01578371, 0.0197559, 0.02397592, 0.03135525, 0.03895705, 0.05415457, 0.07867236, 0.103155, 0.1276367, 0.1521196, 0.2310737, 0.310025, 0.4679316, 0.7225939, 0.9772576, 1.486585", \
                        "0.01684889, 0.01771681, 0.01867436, 0.02208892, 0.02586221, 0.03241302, 0.03934721, 0.05415504, 0.07866666, 0.103182, 0.127676, 0.1521743, 0.2311207, 0.310065, 0.4679737, 0.7226366, 0.9772967, 1.486625", \
                        "0.02242383, 0.02392466, 0.02533115, 0.02947377, 0.03247087, 0.0378032, 0.04370004, 0.05657373, 0.0791567, 0.1031795, 0.1276935, 0.1521852, 0.2312325, 0.3101524, 0.4680771, 0.7227357, 0.9773942, 1.486716", \
                        "0.02714392, 0.02888122, 0.03051275, 0.03523283, 0.03939644, 0.04510911, 0.05013752, 0.06153356, 0.08222179, 0.1045805, 0.1279636, 0.152202, 0.2312357, 0.3103137, 0.4681588, 0.7228368, 0.9774913, 1.486816", \
                        "0.03648114, 0.03876916, 0.04090193, 0.04698619, 0.05224766, 0.05963523, 0.06618145, 0.0775278, 0.09459435, 0.1139151, 0.1346957, 0.1565219, 0.2315615, 0.3103142, 0.4684045, 0.7230688, 0.9776931, 1.48704", \
                        "0.04419989, 0.04698745, 0.04957933, 0.05698194, 0.06332137, 0.07211052, 0.07975888, 0.09304755, 0.1110163, 0.1279172, 0.146499, 0.1663464, 0.236119, 0.3112081, 0.4684107, 0.7233624, 0.9779142, 1.487289", \
                        "0.05183102, 0.05510122, 0.05815658, 0.06690901, 0.07440818, 0.08478335, 0.09372248, 0.1090328, 0.1295383, 0.1471666, 0.1637736, 0.1816757, 0.2460559, 0.3167998, 0.4685922, 0.723279, 0.9781515, 1.487586", \
                        "0.05861857, 0.06228053, 0.06574293, 0.0756538, 0.08420636, 0.09604647, 0.1062291, 0.12349, 0.14637, 0.1658483, 0.1833173, 0.1996933, 0.2593546, 0.3261781, 0.4717748, 0.7234176, 0.9783732, 1.487858", \
                        "0.06488387, 0.06888075, 0.07264298, 0.08356568, 0.09306514, 0.1062471, 0.1175957, 0.1368019, 0.1619876, 0.1832211, 0.2020992, 0.2194625, 0.2751993, 0.3383656, 0.4780514, 0.7234767, 0.9783339, 1.488187", \
                        "0.07080314, 0.0750803, 0.07910278, 0.09089196, 0.1011965, 0.1156105, 0.1280627, 0.1491341, 0.1765947, 0.1995322, 0.2198397, 0.2382871, 0.2927698, 0.3526715, 0.4868888, 0.7256061, 0.9782926, 1.488242", \
                        "0.08366113, 0.08838197, 0.09290267, 0.106246, 0.1181028, 0.1349438, 0.1496034, 0.174585, 0.2070788, 0.2339534, 0.2573789, 0.2785463, 0.3374846, 0.3915019, 0.5144301, 0.7388601, 0.9809876, 1.488219", \
                        "0.095821, 0.1009049, 0.1057729, 0.1203135, 0.1333604, 0.1521273, 0.1686738, 0.1970425, 0.2341494, 0.2647223, 0.2912767, 0.3149636, 0.3803212, 0.4357073, 0.5492896, 0.7606474, 0.9924465, 1.488344", \
                        "0.1076227, 0.112978, 0.1180993, 0.1335621, 0.1475895, 0.1679218, 0.1860246, 0.2173585, 0.2587, 0.2928138, 0.3223301, 0.3486537, 0.4201492, 0.4802258, 0.5890517, 0.7887602, 1.010854, 1.491573", \
                        "0.1191685, 0.1247438, 0.1301104, 0.1463105, 0.1611235, 0.1827496, 0.2021867, 0.2361054, 0.2812348, 0.3186113, 0.3510406, 0.3798306, 0.457559, 0.5221305, 0.6324302, 0.821795, 1.034626, 1.500945" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
