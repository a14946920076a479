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
                cell_fall ("del_18x18_inv_4") {
                    values ( \
                        "0.00665798, 0.006965051, 0.007259239, 0.00808931, 0.008755841, 0.009730421, 0.01068106, 0.01254475, 0.01550337, 0.01842463, 0.02135586, 0.024283, 0.03370763, 0.04312346, 0.06194511, 0.09229182, 0.122635, 0.1833185", \
                        "0.00764387, 0.008056946, 0.008447031, 0.009553948, 0.01050747, 0.01183792, 0.0129982, 0.01495281, 0.01791395, 0.02085276, 0.02378063, 0.02670264, 0.0361005, 0.04551757, 0.06434033, 0.09468802, 0.1250317, 0.1857157", \
                        "0.008267968, 0.008767284, 0.009234994, 0.01057384, 0.0117354, 0.01334561, 0.0147458, 0.01715309, 0.02034611, 0.0232816, 0.02614796, 0.02912997, 0.03850094, 0.04791705, 0.06673911, 0.09708605, 0.1274299, 0.1881141", \
                        "0.008995477, 0.00965839, 0.01027928, 0.01206564, 0.0136086, 0.01576905, 0.01763722, 0.02083112, 0.02507987, 0.02867325, 0.03184949, 0.03476252, 0.04415633, 0.05354545, 0.07228168, 0.1026232, 0.132965, 0.1936466", \
                        "0.009169781, 0.009968038, 0.01071734, 0.01287459, 0.01474178, 0.0173479, 0.01960832, 0.0234852, 0.02860209, 0.03291015, 0.03670825, 0.04014213, 0.04980675, 0.05918272, 0.07783915, 0.1081704, 0.1385078, 0.1991848", \
                        "0.008469018, 0.009532287, 0.01052814, 0.01339788, 0.01588453, 0.01935937, 0.02237735, 0.02752817, 0.03434786, 0.04004585, 0.04504132, 0.04954587, 0.06191917, 0.07223804, 0.09096376, 0.1209995, 0.1513166, 0.2119723", \
                        "0.006879465, 0.008168912, 0.009378514, 0.01285224, 0.01586242, 0.0200686, 0.02372084, 0.02995298, 0.03817276, 0.04504142, 0.05108981, 0.05649989, 0.0713056, 0.08361051, 0.104059, 0.1342167, 0.164435, 0.2247896", \
                        "0.004382275, 0.005906415, 0.007332221, 0.01143246, 0.01497832, 0.01992816, 0.02422945, 0.0315613, 0.04122256, 0.04928135, 0.05632706, 0.0627, 0.07997987, 0.09429631, 0.1180133, 0.1492936, 0.1794566, 0.2395923", \
                        "0.001398632, 0.003137466, 0.004762379, 0.009430335, 0.01346591, 0.0190916, 0.02397376, 0.03229936, 0.04326085, 0.05239824, 0.06037339, 0.06753073, 0.08710249, 0.1032292, 0.1298952, 0.1643475, 0.1945339, 0.2549029", \
                        "-0.005546944, -0.003426665, -0.001442937, 0.00425196, 0.009162228, 0.01600709, 0.02194106, 0.03203492, 0.04531752, 0.05638243, 0.06602421, 0.07466255, 0.09813964, 0.1175841, 0.1494858, 0.190542, 0.2245278, 0.2850088", \
                        "-0.01462617, -0.01211515, -0.009765172, -0.00302894, 0.00278334, 0.01087888, 0.01788417, 0.02980292, 0.04545051, 0.05846691, 0.06980233, 0.07995089, 0.1074817, 0.1301182, 0.1674325, 0.2151823, 0.2545935, 0.319865", \
                        "-0.02446301, -0.02160559, -0.01892906, -0.01125336, -0.004628007, 0.004595563, 0.01258559, 0.02614662, 0.04394672, 0.05874396, 0.07160767, 0.0831222, 0.1143115, 0.1399255, 0.1820337, 0.2358071, 0.2801048, 0.3531978", \
                        "-0.03483612, -0.03166081, -0.02868844, -0.0201562, -0.01278644, -0.00251859, 0.006368512, 0.02145843, 0.04124697, 0.05767823, 0.07195583, 0.08472982, 0.1193264, 0.1476491, 0.1940173, 0.2535221, 0.3023038, 0.3826703", \
                        "-0.04561071, -0.04214746, -0.03890377, -0.02957832, -0.02151632, -0.01028309, -0.0005592679, 0.01596195, 0.03761819, 0.05558187, 0.07120136, 0.08513969, 0.1228971, 0.1537892, 0.2043159, 0.2689819, 0.3219576, 0.4091036", \
                        "-0.0715285, -0.06747487, -0.06367571, -0.05272204, -0.04322802, -0.02998189, -0.01849799, 0.001035544, 0.02662637, 0.04784191, 0.06625771, 0.08269968, 0.1271563, 0.1634511, 0.2226598, 0.2982652, 0.3600335, 0.4614104", \
                        "-0.09850261, -0.0939407, -0.08966037, -0.07728142, -0.0665369, -0.05150309, -0.03844334, -0.01622602, 0.01292457, 0.03707186, 0.05803593, 0.07676564, 0.1272602, 0.1684551, 0.2355875, 0.3207735, 0.3907691, 0.5049192", \
                        "-0.1261978, -0.1211964, -0.116482, -0.1028504, -0.09097083, -0.07432549, -0.05983985, -0.03515772, -0.002760713, 0.02410797, 0.0474316, 0.06823127, 0.1243573, 0.1701112, 0.2445006, 0.3388188, 0.4157507, 0.5420881", \
                        "-0.154434, -0.1490275, -0.1439358, -0.1291503, -0.116248, -0.0981312, -0.08233791, -0.05538833, -0.01995521, 0.009444965, 0.03495836, 0.05772041, 0.1191024, 0.1690808, 0.2503403, 0.3531855, 0.4369291, 0.5737528" \
                    );
                }
                cell_rise ("del_18x18_inv_4") {
                    values ( \
                        "0.01961539, 0.02085739, 0.02208672, 0.02598116, 0.02979254, 0.03582018, 0.04173205, 0.05330722, 0.07151721, 0.08938832, 0.1070587, 0.1246028, 0.1807312, 0.2365247, 0.3477321, 0.5267135, 0.7055382, 1.063037", \
                        "0.0223511, 0.02353149, 0.02470406, 0.02844073, 0.0321249, 0.03798553, 0.0437743, 0.05521145, 0.07336234, 0.09126391, 0.1089959, 0.1266077, 0.182937, 0.238875, 0.3502645, 0.5293976, 0.7083033, 1.065886", \
                        "0.02530324, 0.02644595, 0.02758332, 0.0312261, 0.03483216, 0.04059047, 0.04629834, 0.05759901, 0.07564015, 0.09350422, 0.1112356, 0.1288663, 0.1852887, 0.2413198, 0.3528444, 0.5321036, 0.7110807, 1.068741", \
                        "0.03240498, 0.03348522, 0.03456775, 0.038064, 0.04155609, 0.04716906, 0.05275924, 0.06387819, 0.08168782, 0.09940147, 0.1170644, 0.1346611, 0.191112, 0.2472349, 0.3589456, 0.5384164, 0.7175276, 1.075342", \
                        "0.0382465, 0.03973485, 0.04114343, 0.04514528, 0.04855337, 0.05406363, 0.05957349, 0.07057261, 0.08824493, 0.1058492, 0.1233967, 0.1409354, 0.1973052, 0.2534339, 0.3652183, 0.5448222, 0.7240303, 1.08197", \
                        "0.04948216, 0.05143183, 0.05327103, 0.05862359, 0.06333101, 0.0700205, 0.07577071, 0.08657145, 0.1040192, 0.1214646, 0.138888, 0.1562944, 0.2123547, 0.2683786, 0.3801473, 0.5598605, 0.7392035, 1.097343", \
                        "0.05909141, 0.06143979, 0.06365251, 0.07008289, 0.07572246, 0.08370133, 0.09072949, 0.102901, 0.1201799, 0.1375095, 0.1548437, 0.1721795, 0.2280336, 0.2838409, 0.3954927, 0.5751895, 0.7545775, 1.11283", \
                        "0.06894897, 0.07170201, 0.07429435, 0.08182904, 0.08842553, 0.09774207, 0.1059265, 0.1200783, 0.1390182, 0.1562262, 0.1734754, 0.1907452, 0.246448, 0.302137, 0.4134823, 0.5931066, 0.7724861, 1.130789", \
                        "0.0779617, 0.08106761, 0.08399646, 0.0925118, 0.09997336, 0.110504, 0.1197383, 0.1356777, 0.1570341, 0.1750949, 0.1922738, 0.2094736, 0.2650348, 0.3206113, 0.4317653, 0.6112049, 0.7905478, 1.148861", \
                        "0.09446192, 0.09815459, 0.1016423, 0.111829, 0.120786, 0.1334508, 0.1445596, 0.1636996, 0.1892473, 0.2108254, 0.2298791, 0.2472115, 0.3025155, 0.3579264, 0.4688739, 0.6477457, 0.8269966, 1.185227", \
                        "0.1120387, 0.116257, 0.1202565, 0.1319979, 0.142381, 0.1571257, 0.1700884, 0.1924583, 0.2222877, 0.2474041, 0.2695035, 0.2894766, 0.3460082, 0.4012542, 0.5119465, 0.6906134, 0.8693664, 1.22744", \
                        "0.1287317, 0.1333725, 0.1377892, 0.1508004, 0.1623704, 0.1788815, 0.1934614, 0.2186731, 0.2523398, 0.2806647, 0.3055564, 0.3279859, 0.389668, 0.4447789, 0.5552489, 0.7337285, 0.9122788, 1.269853", \
                        "0.1448625, 0.1498604, 0.1546228, 0.1687127, 0.1812929, 0.1993349, 0.2153261, 0.2430859, 0.2802287, 0.3115012, 0.3389627, 0.3636861, 0.4314833, 0.488421, 0.5987219, 0.7769747, 0.9553962, 1.312471", \
                        "0.1605979, 0.1659041, 0.1709705, 0.1859873, 0.1994607, 0.2188396, 0.236089, 0.2661293, 0.3064614, 0.3404725, 0.3703195, 0.3972049, 0.4707661, 0.5319331, 0.6422967, 0.8203325, 0.9986497, 1.355357", \
                        "0.1958408, 0.2017528, 0.2073974, 0.2242058, 0.2393742, 0.261344, 0.281036, 0.3156082, 0.3623922, 0.4020208, 0.4368579, 0.4682205, 0.5539461, 0.6249375, 0.7429708, 0.9205911, 1.098588, 1.455038", \
                        "0.2301278, 0.2365277, 0.2426542, 0.2609255, 0.2774729, 0.3015555, 0.3232463, 0.3615674, 0.4138366, 0.4583369, 0.4975607, 0.5329288, 0.6295907, 0.7095, 0.8415462, 1.021143, 1.19888, 1.554955", \
                        "0.2637753, 0.2705895, 0.2771287, 0.2966497, 0.3143754, 0.3402382, 0.3636316, 0.4051716, 0.4621772, 0.5109756, 0.5541331, 0.5930908, 0.699765, 0.7879056, 0.9332289, 1.121946, 1.299362, 1.655144", \
                        "0.2969543, 0.3041383, 0.3110325, 0.3316594, 0.3504143, 0.3778515, 0.4027285, 0.4470541, 0.5082365, 0.5608856, 0.6075725, 0.6498391, 0.7657007, 0.8614956, 1.01928, 1.222336, 1.400104, 1.755437" \
                    );
                }
                fall_transition ("del_18x18_inv_4") {
                    values ( \
                        "0.002863688, 0.00302371, 0.003153433, 0.003657058, 0.004230547, 0.005233019, 0.006294459, 0.008554641, 0.01235518, 0.01616345, 0.01996338, 0.02376232, 0.03601217, 0.04826378, 0.07276681, 0.1122831, 0.1517987, 0.2308308", \
                        "0.003742808, 0.003999336, 0.004243418, 0.00497549, 0.005634702, 0.00647346, 0.007337585, 0.009252377, 0.01262639, 0.01621128, 0.01996213, 0.02376204, 0.03603139, 0.04827881, 0.0727796, 0.1122951, 0.1518093, 0.2308406", \
                        "0.004593142, 0.004891826, 0.005177097, 0.006017507, 0.006765067, 0.007859279, 0.008845011, 0.01050031, 0.0135177, 0.01681387, 0.0203524, 0.02387805, 0.0360543, 0.04829357, 0.07279501, 0.1123032, 0.1518208, 0.2308506", \
                        "0.006432636, 0.006811242, 0.00716696, 0.008219147, 0.009154869, 0.01049123, 0.01170345, 0.01383971, 0.01673939, 0.01945083, 0.02242148, 0.02557833, 0.03657357, 0.04832931, 0.07283813, 0.1123424, 0.1518506, 0.2308734", \
                        "0.0081108, 0.008562726, 0.008988134, 0.01022076, 0.01131752, 0.01287703, 0.01427962, 0.01673282, 0.02011755, 0.02304228, 0.02563994, 0.02841032, 0.03838132, 0.0493186, 0.07290267, 0.1123865, 0.1518691, 0.2309035", \
                        "0.0116026, 0.01220156, 0.01276066, 0.01437448, 0.01577932, 0.01777178, 0.01953752, 0.02262788, 0.02681966, 0.0304566, 0.03370768, 0.03666634, 0.04521482, 0.05452211, 0.07541373, 0.1127803, 0.1519739, 0.2309815", \
                        "0.01478855, 0.01550936, 0.01618159, 0.01811097, 0.01978873, 0.02214921, 0.0242297, 0.02784472, 0.03275057, 0.03698289, 0.04072219, 0.04415892, 0.05376802, 0.0621007, 0.08075891, 0.115148, 0.1524404, 0.2311028", \
                        "0.01822077, 0.01906686, 0.01985653, 0.02211237, 0.02406007, 0.0267948, 0.02919519, 0.03334943, 0.03896786, 0.04377982, 0.04807629, 0.05193331, 0.06284051, 0.07207828, 0.08895648, 0.1204608, 0.1554793, 0.2313488", \
                        "0.0214842, 0.02244569, 0.02333735, 0.02588451, 0.02807546, 0.0311521, 0.03383953, 0.03848094, 0.04472984, 0.05006467, 0.05481342, 0.05913197, 0.07115859, 0.08136625, 0.09865192, 0.1275826, 0.160482, 0.2327767", \
                        "0.02765772, 0.02882022, 0.02989723, 0.0329636, 0.03559439, 0.0392675, 0.0424663, 0.04796785, 0.0553359, 0.06161094, 0.06717285, 0.0722514, 0.08634381, 0.0981625, 0.1182121, 0.1453684, 0.1745042, 0.2407725", \
                        "0.0343624, 0.03571981, 0.03699419, 0.04059034, 0.04367609, 0.04795584, 0.05167472, 0.05805007, 0.06656204, 0.07377874, 0.08015534, 0.08595054, 0.1020724, 0.1156506, 0.1384395, 0.1686423, 0.1951307, 0.2552365", \
                        "0.0407667, 0.04230018, 0.04374151, 0.04781288, 0.05131815, 0.05616054, 0.06034668, 0.06751503, 0.07703398, 0.08508304, 0.09220315, 0.09869146, 0.1165556, 0.1316564, 0.1569432, 0.1903157, 0.2185904, 0.2735857", \
                        "0.04692028, 0.04863176, 0.05022276, 0.05474423, 0.05862831, 0.06398105, 0.06861436, 0.07650536, 0.08697913, 0.09581284, 0.1036202, 0.1106759, 0.1302335, 0.1466919, 0.1743278, 0.2104948, 0.2411282, 0.294719", \
                        "0.05289138, 0.0547485, 0.05648359, 0.06143011, 0.06567372, 0.07152643, 0.07656983, 0.08515226, 0.09650474, 0.1060678, 0.1144605, 0.122093, 0.1431823, 0.1608967, 0.1906667, 0.2295406, 0.2623675, 0.317888", \
                        "0.06612244, 0.06828943, 0.07032864, 0.07614905, 0.08113976, 0.08803577, 0.09398206, 0.104053, 0.1172813, 0.1283672, 0.1381064, 0.1469018, 0.1711292, 0.1914914, 0.2255801, 0.2700899, 0.3075836, 0.3706196", \
                        "0.07879464, 0.08123367, 0.08353011, 0.09010049, 0.09580287, 0.1036645, 0.1104313, 0.121861, 0.1367895, 0.1492959, 0.1601863, 0.1700764, 0.197196, 0.2198871, 0.2578451, 0.3075234, 0.3488648, 0.4188399", \
                        "0.09109534, 0.0937676, 0.09627581, 0.1035593, 0.1098499, 0.118608, 0.126141, 0.1388502, 0.1554415, 0.1692193, 0.1812663, 0.192069, 0.2218344, 0.246581, 0.2881534, 0.342309, 0.3878434, 0.4635832", \
                        "0.1031181, 0.1059477, 0.1086824, 0.1165532, 0.12345, 0.1330151, 0.1412768, 0.1551661, 0.1733342, 0.1883519, 0.201395, 0.2131901, 0.2453763, 0.272217, 0.316966, 0.3753671, 0.4242641, 0.5061707" \
                    );
                }
                receiver_capacitance1_fall ("del_18x18_inv_4") {
                    values ( \
                        "0.01110192, 0.01111224, 0.01112194, 0.01114869, 0.0112087, 0.01121619, 0.01125749, 0.01132736, 0.01141283, 0.01147471, 0.01152085, 0.01155628, 0.01162903, 0.01169285, 0.01171348, 0.01174587, 0.011762, 0.01177808", \
                        "0.01137603, 0.01138238, 0.01138834, 0.01140482, 0.011418, 0.01143407, 0.01144648, 0.01148197, 0.01153036, 0.01156822, 0.01159853, 0.01164068, 0.01167776, 0.01171085, 0.01174853, 0.01177788, 0.01179297, 0.01180832", \
                        "0.01151074, 0.01151515, 0.01151929, 0.01153083, 0.01154022, 0.01155188, 0.01156014, 0.01157045, 0.01160004, 0.01162567, 0.01164687, 0.01166472, 0.01170662, 0.01173373, 0.01176624, 0.01179281, 0.01180689, 0.0118215", \
                        "0.0116604, 0.01166601, 0.01166505, 0.01167143, 0.01167684, 0.01168337, 0.01168826, 0.01169443, 0.01169751, 0.011701, 0.01171253, 0.01172245, 0.01174739, 0.01176523, 0.01178882, 0.01181005, 0.01182206, 0.01183509", \
                        "0.01173358, 0.01173505, 0.01173647, 0.01174048, 0.01174398, 0.01174802, 0.01175111, 0.01175515, 0.01175649, 0.01175462, 0.01175138, 0.01175577, 0.01177237, 0.01178485, 0.01180246, 0.01181961, 0.01182989, 0.01184152", \
                        "0.01181558, 0.01181593, 0.01181628, 0.0118174, 0.01181841, 0.0118198, 0.01182092, 0.01182243, 0.01182237, 0.01182093, 0.01181848, 0.01181558, 0.01180546, 0.01181202, 0.01182197, 0.01183291, 0.01184021, 0.01184922", \
                        "0.01185507, 0.01185498, 0.01185491, 0.01185489, 0.01185489, 0.0118552, 0.01185546, 0.01185617, 0.01185488, 0.01185339, 0.01185147, 0.0118492, 0.01183837, 0.01182767, 0.01183397, 0.01184134, 0.01184664, 0.0118537", \
                        "0.01188458, 0.01188136, 0.01188108, 0.01188047, 0.01187993, 0.01187945, 0.01187903, 0.01187827, 0.01187672, 0.01187507, 0.01187328, 0.01187136, 0.01186736, 0.01185325, 0.0118433, 0.01184822, 0.01185199, 0.01185736", \
                        "0.01189858, 0.01189818, 0.01189781, 0.01189691, 0.01189609, 0.0118952, 0.01189441, 0.01189303, 0.01189113, 0.01190043, 0.01188763, 0.01188589, 0.01187847, 0.01187079, 0.01185417, 0.01185328, 0.01185605, 0.01186014", \
                        "0.01191904, 0.01191857, 0.01191811, 0.01191919, 0.01191594, 0.01191468, 0.01191355, 0.01191157, 0.01190936, 0.01190748, 0.0119058, 0.01190424, 0.011898, 0.01189196, 0.01187969, 0.0118605, 0.01186196, 0.01186442", \
                        "0.01193261, 0.01193216, 0.01193172, 0.01193055, 0.01192945, 0.01192806, 0.0119268, 0.01192859, 0.01192204, 0.01191992, 0.01191806, 0.01191636, 0.01191088, 0.01190589, 0.01189649, 0.01187994, 0.01186665, 0.01186958", \
                        "0.01194109, 0.01194068, 0.01194028, 0.01193913, 0.01193804, 0.01193663, 0.01193535, 0.01193302, 0.01193039, 0.01192818, 0.01192623, 0.01192448, 0.01191946, 0.0119151, 0.01190721, 0.01189351, 0.01188014, 0.0118832", \
                        "0.01194758, 0.01194718, 0.01194677, 0.01194563, 0.01194454, 0.01194311, 0.01194175, 0.01193923, 0.01193638, 0.01193414, 0.01193722, 0.01193038, 0.01192569, 0.01192173, 0.01191486, 0.0119028, 0.0118913, 0.01189285", \
                        "0.01195289, 0.0119525, 0.01195212, 0.01195095, 0.01194986, 0.01194992, 0.01194704, 0.01194453, 0.01194168, 0.01193921, 0.01193693, 0.01193506, 0.01193049, 0.01192683, 0.01192064, 0.01190983, 0.01189965, 0.01190024", \
                        "0.01196125, 0.01196091, 0.01196057, 0.01195953, 0.01195854, 0.01195719, 0.01195591, 0.01195428, 0.01195178, 0.01194826, 0.01194607, 0.01194405, 0.01193931, 0.01193541, 0.01192912, 0.01192023, 0.01191218, 0.0119122", \
                        "0.01196646, 0.01196615, 0.01196584, 0.01196492, 0.01196403, 0.01196279, 0.01196162, 0.01195941, 0.01195672, 0.01195434, 0.01195219, 0.01195023, 0.01194557, 0.01194178, 0.01193577, 0.01192746, 0.01192048, 0.01192002", \
                        "0.01197001, 0.01196973, 0.01196945, 0.01196861, 0.0119678, 0.01196667, 0.01196558, 0.01196353, 0.01196098, 0.0119587, 0.01195662, 0.01195471, 0.0119502, 0.01194653, 0.01194065, 0.0119331, 0.01192676, 0.0119257", \
                        "0.01197258, 0.01197233, 0.01197208, 0.01197131, 0.01197194, 0.01196951, 0.0119685, 0.01196657, 0.01196509, 0.01196199, 0.01195999, 0.01195814, 0.01195379, 0.01195024, 0.01194453, 0.01193742, 0.01193172, 0.01193026" \
                    );
                }
                receiver_capacitance1_rise ("del_18x18_inv_4") {
                    values ( \
                        "0.009049165, 0.009158815, 0.009268285, 0.009560588, 0.009788911, 0.0100599, 0.01025055, 0.01049432, 0.01070122, 0.01079226, 0.01086311, 0.01091094, 0.01099507, 0.01105519, 0.01107481, 0.01110148, 0.01111409, 0.01112624", \
                        "0.009655782, 0.009710354, 0.009767786, 0.009936166, 0.01008317, 0.01027499, 0.01041797, 0.01061391, 0.01079093, 0.01088811, 0.01094744, 0.01098628, 0.0110421, 0.01107948, 0.01111598, 0.01114089, 0.0111527, 0.0111641", \
                        "0.01010148, 0.01012218, 0.01014608, 0.0102331, 0.01032459, 0.01045248, 0.01055707, 0.01070918, 0.01085555, 0.01093967, 0.01096162, 0.01102823, 0.0110678, 0.0111019, 0.0111355, 0.01115861, 0.01116961, 0.01118026", \
                        "0.01081028, 0.01078781, 0.01077175, 0.01074926, 0.0107525, 0.01078348, 0.01082038, 0.0108905, 0.01097394, 0.01102872, 0.01106586, 0.01109211, 0.01113899, 0.01115959, 0.01115989, 0.01117888, 0.01118806, 0.01119702", \
                        "0.01127999, 0.01123486, 0.01119693, 0.01111397, 0.01106809, 0.01103464, 0.01102582, 0.01103937, 0.01107225, 0.0111012, 0.01112362, 0.01114068, 0.01117366, 0.01118946, 0.01117576, 0.01119076, 0.01119814, 0.01120544", \
                        "0.01186286, 0.01179643, 0.01174263, 0.01161713, 0.01153121, 0.01143296, 0.01136472, 0.01129462, 0.01125317, 0.01123801, 0.01123581, 0.01123171, 0.01123474, 0.01123813, 0.01124079, 0.01121032, 0.01121368, 0.01121723", \
                        "0.01229847, 0.01219561, 0.01211233, 0.01192615, 0.01180953, 0.011689, 0.01160775, 0.01149999, 0.01140515, 0.01135361, 0.01132843, 0.01131101, 0.01128582, 0.01127726, 0.01126939, 0.01126203, 0.01125508, 0.01122657", \
                        "0.01273111, 0.01259358, 0.01248099, 0.01222568, 0.01206469, 0.01190097, 0.01179697, 0.01166809, 0.01154903, 0.01147847, 0.01143149, 0.01140448, 0.01134937, 0.01132495, 0.01130209, 0.01128566, 0.01127566, 0.0112361", \
                        "0.01310853, 0.01294457, 0.01280857, 0.01249502, 0.0122939, 0.01208752, 0.01195633, 0.01179747, 0.01165997, 0.01157805, 0.01152102, 0.01147997, 0.01140729, 0.01137009, 0.01133362, 0.01130837, 0.01129464, 0.01127721", \
                        "0.01373436, 0.01353778, 0.01337021, 0.01296939, 0.01270282, 0.01242246, 0.0122412, 0.01202028, 0.01183328, 0.01172859, 0.01165881, 0.01160777, 0.01150373, 0.01145079, 0.01139126, 0.0113485, 0.01132689, 0.01130307", \
                        "0.01429074, 0.01408096, 0.01389617, 0.01343451, 0.01311362, 0.01276567, 0.01253566, 0.01225056, 0.01200657, 0.01187092, 0.01178341, 0.01172094, 0.01159791, 0.01152625, 0.01145094, 0.01139062, 0.01136004, 0.01132804", \
                        "0.01471593, 0.01450865, 0.0143207, 0.01382966, 0.01347292, 0.01307371, 0.01280358, 0.01246274, 0.01216637, 0.01200048, 0.01189381, 0.01181872, 0.01167518, 0.01159396, 0.0115043, 0.01142966, 0.01139074, 0.01135041", \
                        "0.01504148, 0.01485391, 0.01466671, 0.01416739, 0.01378966, 0.01335244, 0.0130498, 0.01266083, 0.01231695, 0.01212258, 0.01199714, 0.01190903, 0.0117432, 0.01165266, 0.01154766, 0.0114659, 0.01141965, 0.01137134", \
                        "0.01522257, 0.01511419, 0.01496029, 0.01445727, 0.01406854, 0.01360562, 0.01327718, 0.01284696, 0.0124601, 0.01223911, 0.0120958, 0.011995, 0.01180616, 0.01170524, 0.01159099, 0.01149966, 0.0114471, 0.01139121", \
                        "0.01533071, 0.01531642, 0.01528753, 0.01500746, 0.01459966, 0.01410741, 0.01374001, 0.0132375, 0.01276703, 0.01249143, 0.01231035, 0.01218209, 0.01194103, 0.01181437, 0.01167742, 0.01156889, 0.01150495, 0.01143411", \
                        "0.01534561, 0.01534367, 0.01533972, 0.01528028, 0.01503833, 0.01451628, 0.01413083, 0.01358172, 0.0130466, 0.01272481, 0.01251047, 0.01235737, 0.01206723, 0.01191461, 0.01175271, 0.01162492, 0.01155631, 0.01147366", \
                        "0.01535073, 0.01535013, 0.01534929, 0.01533858, 0.01527297, 0.01487128, 0.01446497, 0.01388659, 0.01330272, 0.01294224, 0.01269869, 0.01252321, 0.01218753, 0.01200981, 0.01182223, 0.01167846, 0.01159819, 0.01151021", \
                        "0.01535392, 0.01535352, 0.01535309, 0.01535046, 0.01533565, 0.01516602, 0.01475737, 0.01415878, 0.01353807, 0.01314557, 0.0128765, 0.0126809, 0.01230305, 0.01210142, 0.01188838, 0.01172756, 0.01164028, 0.0115391" \
                    );
                }
                receiver_capacitance2_fall ("del_18x18_inv_4") {
                    values ( \
                        "0.01079411, 0.01081182, 0.01082761, 0.01086816, 0.01089569, 0.01091938, 0.01093107, 0.01093704, 0.01092988, 0.01091888, 0.01090867, 0.0109, 0.01088061, 0.01087063, 0.01085651, 0.01084701, 0.01084222, 0.01083742", \
                        "0.01120615, 0.01117734, 0.01115431, 0.01110409, 0.01107409, 0.01104521, 0.01102696, 0.01099953, 0.01097097, 0.01095077, 0.0109353, 0.01092386, 0.01089661, 0.01088099, 0.01086354, 0.01085016, 0.01084334, 0.01083644", \
                        "0.01165458, 0.01157555, 0.01151212, 0.01137185, 0.01128582, 0.01120006, 0.011147, 0.01108447, 0.01102676, 0.0109927, 0.01096929, 0.01095185, 0.01091627, 0.01089593, 0.01087341, 0.01085612, 0.01084726, 0.01083829", \
                        "0.0127449, 0.01255026, 0.01239243, 0.01204007, 0.0118218, 0.01160346, 0.01146778, 0.01130795, 0.01117805, 0.01110804, 0.01106174, 0.0110293, 0.01096782, 0.01093483, 0.01089942, 0.01087274, 0.01085921, 0.01084555", \
                        "0.01371334, 0.01345098, 0.0132269, 0.01270187, 0.01236507, 0.01202237, 0.01180726, 0.01155207, 0.01134371, 0.01123305, 0.01116383, 0.01111464, 0.01102403, 0.01097712, 0.01092814, 0.01089178, 0.01087338, 0.01085473", \
                        "0.01495758, 0.01481603, 0.01465085, 0.01404416, 0.01351262, 0.01294568, 0.01257477, 0.01212101, 0.0117411, 0.01153565, 0.0114072, 0.01131915, 0.0111609, 0.01107926, 0.01099633, 0.01093661, 0.0109069, 0.01087702", \
                        "0.01525561, 0.01521918, 0.0151682, 0.01489541, 0.01448872, 0.01378816, 0.01328132, 0.01266639, 0.01213471, 0.01184156, 0.01165632, 0.01152878, 0.01129917, 0.01118475, 0.01106645, 0.01098237, 0.01094102, 0.01089973", \
                        "0.01532447, 0.01531828, 0.01530821, 0.01523366, 0.01506968, 0.01461838, 0.01406868, 0.01325232, 0.01257152, 0.0121871, 0.01194107, 0.01177043, 0.01145954, 0.01130471, 0.0111484, 0.01103574, 0.01098068, 0.01092604", \
                        "0.01534335, 0.01534232, 0.01534049, 0.0153227, 0.0152694, 0.01506099, 0.01469818, 0.01383261, 0.01298563, 0.01252103, 0.01221939, 0.01200837, 0.01162048, 0.01142493, 0.01123004, 0.01108952, 0.01102061, 0.01095254", \
                        "0.01535832, 0.01535838, 0.01535839, 0.01535768, 0.01535335, 0.01532192, 0.01522877, 0.01479043, 0.01379246, 0.01314921, 0.0127511, 0.0124683, 0.01193782, 0.01166567, 0.01139043, 0.01119726, 0.0111008, 0.01100563", \
                        "0.01536609, 0.01536626, 0.01536642, 0.01536682, 0.01536696, 0.01536447, 0.01535045, 0.01522681, 0.01463839, 0.01387026, 0.01332458, 0.01296755, 0.01229246, 0.01193855, 0.01157536, 0.01131802, 0.0111932, 0.01106694", \
                        "0.01537038, 0.01537057, 0.01537075, 0.01537129, 0.01537177, 0.01537216, 0.01537072, 0.01534195, 0.01509062, 0.01454101, 0.01391938, 0.01344583, 0.01263288, 0.01220452, 0.01175866, 0.01143853, 0.01128285, 0.01112829", \
                        "0.01537239, 0.0153726, 0.01537282, 0.01537343, 0.01537399, 0.01537477, 0.01537523, 0.01536989, 0.01527643, 0.01496783, 0.01447431, 0.01395321, 0.01295846, 0.0124626, 0.01193913, 0.01155887, 0.01137238, 0.01118901", \
                        "0.01537316, 0.01537339, 0.0153736, 0.01537429, 0.01537491, 0.01537579, 0.01537655, 0.01537651, 0.01534462, 0.01519098, 0.01486602, 0.01442592, 0.01327343, 0.01271239, 0.01211644, 0.01167822, 0.01146181, 0.01124883", \
                        "0.01537381, 0.01537402, 0.01537423, 0.01537488, 0.01537549, 0.01537639, 0.01537722, 0.01537866, 0.01537782, 0.01535366, 0.01526384, 0.01507627, 0.01404001, 0.0132601, 0.01251178, 0.01194892, 0.0116663, 0.01138465", \
                        "0.01537403, 0.01537422, 0.01537441, 0.015375, 0.01537557, 0.01537641, 0.01537721, 0.01537865, 0.01538036, 0.0153782, 0.01535858, 0.01529834, 0.0146919, 0.01382809, 0.01288663, 0.01221192, 0.01186733, 0.01151999", \
                        "0.01537421, 0.01537439, 0.01537456, 0.0153751, 0.01537563, 0.0153764, 0.01537715, 0.01537852, 0.01538036, 0.01538144, 0.01537838, 0.01536178, 0.01506775, 0.01438709, 0.01324667, 0.01246679, 0.01206427, 0.01165427", \
                        "0.01537421, 0.01537436, 0.01537452, 0.01537503, 0.0153755, 0.01537622, 0.01537692, 0.01537821, 0.01537999, 0.01538147, 0.01538195, 0.0153783, 0.01524888, 0.01480187, 0.01361644, 0.01271339, 0.01225674, 0.01178676" \
                    );
                }
                receiver_capacitance2_rise ("del_18x18_inv_4") {
                    values ( \
                        "0.01654275, 0.01605109, 0.01561368, 0.01460243, 0.0139504, 0.01327068, 0.01283644, 0.01231749, 0.01189561, 0.0116764, 0.01154092, 0.01144976, 0.01128936, 0.01121304, 0.0111364, 0.01108479, 0.01106027, 0.01103655", \
                        "0.01735315, 0.0172447, 0.01711509, 0.016517, 0.01571473, 0.01454781, 0.01387025, 0.01308711, 0.01243666, 0.01208842, 0.01187269, 0.01172648, 0.01146757, 0.01133978, 0.01121402, 0.01112734, 0.01108594, 0.01104575", \
                        "0.01705883, 0.0170339, 0.01700304, 0.01685759, 0.0166155, 0.01595368, 0.01508154, 0.0138316, 0.01296524, 0.01250055, 0.01221216, 0.01201043, 0.01165588, 0.01147923, 0.01130421, 0.01118286, 0.01112471, 0.01106813", \
                        "0.01643333, 0.01645535, 0.01647096, 0.01649182, 0.01648534, 0.01643783, 0.01632849, 0.01578433, 0.01429818, 0.01342468, 0.01296721, 0.01265563, 0.01208832, 0.01180418, 0.01152215, 0.01132245, 0.01122614, 0.0111321", \
                        "0.01599737, 0.01604216, 0.01607975, 0.01616175, 0.01620665, 0.01623842, 0.01624268, 0.01617815, 0.01565919, 0.0146332, 0.01376011, 0.01328593, 0.01251565, 0.01212891, 0.01174173, 0.01146574, 0.01133198, 0.01120092", \
                        "0.01544791, 0.0155141, 0.01556767, 0.01569255, 0.01577783, 0.0158753, 0.01594276, 0.01601101, 0.01604367, 0.01596947, 0.01569158, 0.01518247, 0.01350281, 0.01285764, 0.012236, 0.01179532, 0.0115778, 0.01136324", \
                        "0.01502667, 0.01512933, 0.01521241, 0.01539807, 0.01551418, 0.01563409, 0.01571471, 0.01582118, 0.01591427, 0.01596019, 0.01596151, 0.01588691, 0.01487531, 0.01363399, 0.01272006, 0.01211584, 0.01181804, 0.01152515", \
                        "0.01460305, 0.01474041, 0.01485284, 0.01510769, 0.01526823, 0.01543145, 0.01553492, 0.01566272, 0.01578053, 0.01584975, 0.01589403, 0.01591596, 0.01570659, 0.01484302, 0.01327503, 0.01247871, 0.01209272, 0.01171024", \
                        "0.01423106, 0.01439487, 0.01453072, 0.01484387, 0.01504458, 0.01525051, 0.01538123, 0.01553911, 0.01567557, 0.01575641, 0.01581232, 0.0158516, 0.01587452, 0.01556171, 0.01399644, 0.01283308, 0.01236093, 0.01188897", \
                        "0.01361152, 0.01380797, 0.01397541, 0.01437586, 0.01464207, 0.01492203, 0.01510289, 0.01532297, 0.01550915, 0.01561298, 0.01568189, 0.01573206, 0.01583212, 0.01585567, 0.01536371, 0.01361247, 0.01288718, 0.01224591", \
                        "0.01305911, 0.01326878, 0.01345345, 0.01391479, 0.01423536, 0.01458297, 0.01481263, 0.01509701, 0.01534028, 0.01547521, 0.01556199, 0.01562373, 0.01574497, 0.01581314, 0.01579936, 0.01482735, 0.01355065, 0.01264774", \
                        "0.01263635, 0.01284351, 0.01303136, 0.01352211, 0.01387856, 0.01427745, 0.01454727, 0.01488746, 0.0151832, 0.01534845, 0.01545446, 0.01552889, 0.01567095, 0.01575062, 0.0158296, 0.01553016, 0.01447072, 0.01304651", \
                        "0.01231244, 0.01249989, 0.01268698, 0.01318603, 0.013564, 0.01400043, 0.01430277, 0.01469114, 0.01503441, 0.01522819, 0.01535304, 0.01544054, 0.01560511, 0.01569437, 0.01579509, 0.01576622, 0.01520409, 0.01349179", \
                        "0.01213254, 0.0122408, 0.01239461, 0.01289736, 0.01328583, 0.01374847, 0.01407663, 0.01450628, 0.01489258, 0.01511302, 0.01525575, 0.015356, 0.01554373, 0.01564351, 0.01575528, 0.01581702, 0.01558759, 0.01408047", \
                        "0.01202612, 0.01204032, 0.01206912, 0.01234895, 0.01275654, 0.01324853, 0.0136157, 0.01411771, 0.0145877, 0.01486281, 0.0150434, 0.01517118, 0.0154113, 0.01553703, 0.01567205, 0.01578113, 0.01580805, 0.01525644", \
                        "0.01201227, 0.01201412, 0.01201798, 0.01207722, 0.01231897, 0.01284079, 0.01322602, 0.01377469, 0.01430937, 0.01463072, 0.01484461, 0.01499728, 0.01528658, 0.01543835, 0.01559859, 0.0157243, 0.01579187, 0.01569926", \
                        "0.01200799, 0.0120085, 0.01200927, 0.01201977, 0.01208519, 0.01248668, 0.0128946, 0.01347073, 0.0140542, 0.01441426, 0.01465741, 0.01483249, 0.0151674, 0.01534435, 0.0155304, 0.0156725, 0.01575072, 0.01579863", \
                        "0.01200529, 0.01200561, 0.01200596, 0.0120084, 0.01202302, 0.01219245, 0.01260271, 0.0132003, 0.01381942, 0.01421153, 0.01448023, 0.01467543, 0.01505256, 0.01525348, 0.01546508, 0.01562452, 0.01571035, 0.0157986" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_18x18_inv_4") {
                    values ( \
                        "0.0117909, 0.01325408, 0.01471604, 0.01942871, 0.02414511, 0.03174001, 0.03933216, 0.05451252, 0.07899134, 0.1034713, 0.127951, 0.1524298, 0.2313842, 0.3103399, 0.4682465, 0.7229124, 0.9775753, 1.486904", \
                        "0.01179147, 0.01325232, 0.01471601, 0.0194318, 0.02414593, 0.03174476, 0.03934633, 0.05452889, 0.07901216, 0.1034911, 0.1279686, 0.1524462, 0.2314018, 0.3103565, 0.4682638, 0.7229294, 0.9775923, 1.486921", \
                        "0.01179095, 0.01325234, 0.01471525, 0.01943003, 0.02414671, 0.03175021, 0.0393511, 0.0545417, 0.07903176, 0.1035116, 0.1279853, 0.1524679, 0.2314186, 0.3103748, 0.4682813, 0.7229467, 0.9776094, 1.486937", \
                        "0.01372026, 0.01484812, 0.01602574, 0.02003513, 0.02429117, 0.031752, 0.03935251, 0.05455271, 0.07906039, 0.1035597, 0.1280332, 0.1525069, 0.2314622, 0.3104183, 0.468322, 0.7229871, 0.977648, 1.486976", \
                        "0.01694915, 0.01784982, 0.01883441, 0.02230716, 0.02611522, 0.03271379, 0.03967487, 0.05455157, 0.0790647, 0.1035744, 0.1280812, 0.1525585, 0.2315123, 0.3104616, 0.4683656, 0.7230284, 0.9776898, 1.487015", \
                        "0.02273077, 0.02419707, 0.02559208, 0.02969786, 0.03262013, 0.0379917, 0.04393552, 0.0568634, 0.07950802, 0.1035594, 0.1280779, 0.1525676, 0.2316307, 0.3105566, 0.4684689, 0.7231259, 0.9777828, 1.487105", \
                        "0.02746647, 0.02917468, 0.03078846, 0.03546347, 0.03961166, 0.04523308, 0.05029564, 0.06174834, 0.08251522, 0.1049069, 0.1283337, 0.1525976, 0.2316139, 0.3107058, 0.4685603, 0.7232247, 0.9778849, 1.487207", \
                        "0.03240374, 0.03438153, 0.03624788, 0.04159699, 0.04628355, 0.05294237, 0.05890165, 0.06910562, 0.08793238, 0.1087469, 0.1308097, 0.1537913, 0.2316556, 0.310704, 0.4687256, 0.7233618, 0.9780029, 1.487306", \
                        "0.03685856, 0.03910757, 0.04121197, 0.04723427, 0.05245685, 0.05981991, 0.0663262, 0.07761433, 0.09477331, 0.114137, 0.1349712, 0.1568496, 0.2319414, 0.3106951, 0.4688017, 0.7234493, 0.9780918, 1.487434", \
                        "0.04462152, 0.04736974, 0.04992241, 0.05721189, 0.06351106, 0.07227072, 0.07991558, 0.09316705, 0.1110769, 0.1280435, 0.1466866, 0.1665595, 0.2364181, 0.3115685, 0.4688058, 0.7237597, 0.9783182, 1.48768", \
                        "0.05229839, 0.05550586, 0.05851027, 0.06715308, 0.07458334, 0.0848908, 0.09382053, 0.1090761, 0.1295918, 0.1471861, 0.1638602, 0.1818171, 0.2463184, 0.3171203, 0.4689508, 0.723688, 0.9785617, 1.487971", \
                        "0.05908948, 0.06269881, 0.06610305, 0.07588437, 0.08436146, 0.09612247, 0.1062695, 0.1235257, 0.1463886, 0.1658676, 0.1833321, 0.1997844, 0.2595342, 0.3264395, 0.472113, 0.7238112, 0.9787694, 1.488243", \
                        "0.06536961, 0.06928663, 0.07299185, 0.08378971, 0.09318143, 0.1062728, 0.1175937, 0.1367615, 0.1619335, 0.1831621, 0.2020956, 0.2194365, 0.275289, 0.3385703, 0.4783744, 0.7238414, 0.9787356, 1.488572", \
                        "0.07127939, 0.0754775, 0.07944339, 0.0910661, 0.101296, 0.1156021, 0.1279982, 0.1489771, 0.1764876, 0.1994445, 0.2197489, 0.2382159, 0.2927665, 0.3527872, 0.4871323, 0.7259564, 0.9786988, 1.488622", \
                        "0.08409883, 0.08874274, 0.0931933, 0.1063477, 0.1181214, 0.1347993, 0.149431, 0.1743051, 0.2067704, 0.2336573, 0.2571177, 0.278317, 0.3373548, 0.3914721, 0.5145548, 0.7391653, 0.9813565, 1.488624", \
                        "0.09624101, 0.1012287, 0.1060155, 0.1203455, 0.1332716, 0.1518638, 0.1683028, 0.1965778, 0.233648, 0.264256, 0.2908484, 0.3146307, 0.3800329, 0.4355142, 0.5492957, 0.7608468, 0.9927581, 1.488727", \
                        "0.1079799, 0.1132435, 0.1182962, 0.133525, 0.1473788, 0.1675056, 0.1854993, 0.2167494, 0.2579677, 0.2921349, 0.3216591, 0.3480447, 0.4197245, 0.4799092, 0.5889387, 0.7888496, 1.011073, 1.491944", \
                        "0.1195173, 0.1249731, 0.1302296, 0.1462013, 0.1608349, 0.1822295, 0.2015035, 0.2353038, 0.2803696, 0.3177811, 0.3501964, 0.3790443, 0.4568817, 0.5216215, 0.6321314, 0.8217858, 1.034748, 1.501227" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
