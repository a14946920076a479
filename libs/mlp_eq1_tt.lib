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
            capacitance : 0.003190228;
            direction : "input";
            fall_capacitance : 0.00276053;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003190228;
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
                        "0.007737245, 0.008283464, 0.008730635, 0.009157689, 0.01026817, 0.01135134, 0.01241852, 0.01522849, 0.01801149, 0.0207825, 0.02815765, 0.03551569, 0.04287212, 0.06250606, 0.08213398, 0.1017598, 0.1541632, 0.2065633, 0.258964", \
                        "0.008689929, 0.009361141, 0.009969701, 0.01052979, 0.01185531, 0.01295284, 0.01402078, 0.01683475, 0.01962127, 0.0223949, 0.02977442, 0.03713764, 0.04448993, 0.06412514, 0.08375429, 0.1033803, 0.1557845, 0.208185, 0.2605859", \
                        "0.009419452, 0.01020085, 0.01090945, 0.01156148, 0.01310186, 0.01444025, 0.01563978, 0.01845278, 0.02123935, 0.02401364, 0.03139517, 0.03875957, 0.0461173, 0.0657463, 0.08537562, 0.1050019, 0.1574066, 0.2098071, 0.2622082", \
                        "0.009999186, 0.01088023, 0.01167964, 0.01241511, 0.01415148, 0.01565739, 0.01700675, 0.02008201, 0.02286567, 0.02563899, 0.03301978, 0.04038442, 0.04774252, 0.06737624, 0.08699808, 0.1066242, 0.1590292, 0.2114299, 0.2638308", \
                        "0.01096034, 0.01204336, 0.01302712, 0.01393288, 0.01607044, 0.0179205, 0.01957362, 0.02336449, 0.02657971, 0.02940877, 0.03677935, 0.04414021, 0.05149639, 0.07112879, 0.09075435, 0.1103687, 0.1627719, 0.215172, 0.2675727", \
                        "0.01157773, 0.0128362, 0.01398064, 0.01503499, 0.01752442, 0.01967798, 0.02159989, 0.02599399, 0.02970691, 0.03298702, 0.04055935, 0.04791061, 0.05526181, 0.07488816, 0.09451113, 0.1141328, 0.1665168, 0.2189164, 0.2713155", \
                        "0.01196618, 0.0133826, 0.01467151, 0.01585963, 0.01866669, 0.02109512, 0.0232607, 0.02820425, 0.03237046, 0.0360428, 0.04435805, 0.05169605, 0.05903885, 0.07865451, 0.09827325, 0.1178918, 0.1702646, 0.2226625, 0.2750616", \
                        "0.01228468, 0.01402223, 0.01560403, 0.01706327, 0.02051373, 0.02350092, 0.02616444, 0.03223253, 0.03732834, 0.04180509, 0.05189746, 0.06032967, 0.0677883, 0.08736394, 0.1069642, 0.1265729, 0.17895, 0.2313059, 0.2837008", \
                        "0.01206542, 0.01408568, 0.01592499, 0.01762153, 0.02163479, 0.02511071, 0.02820996, 0.03526675, 0.04118271, 0.04636948, 0.0580269, 0.06773492, 0.07623731, 0.09611145, 0.1156832, 0.1352759, 0.1876308, 0.2400039, 0.2923503", \
                        "0.01148022, 0.01375896, 0.01583243, 0.01774501, 0.02226808, 0.02618536, 0.02967862, 0.03763049, 0.0442908, 0.05012257, 0.06320318, 0.07406838, 0.08356695, 0.1048962, 0.1244305, 0.1440007, 0.1963256, 0.2486851, 0.3010577", \
                        "0.009192697, 0.01200537, 0.01456218, 0.01691864, 0.02248762, 0.02730751, 0.03160424, 0.04138039, 0.04955936, 0.05671058, 0.07270272, 0.08593611, 0.09747028, 0.1232626, 0.1446668, 0.1641956, 0.2164215, 0.2687358, 0.3210827", \
                        "0.006022436, 0.009309922, 0.01229701, 0.01504785, 0.02154418, 0.02716225, 0.0321672, 0.04354754, 0.05306104, 0.06137389, 0.07993049, 0.09525066, 0.1085752, 0.1382962, 0.1628877, 0.184347, 0.2365927, 0.2888396, 0.3411483", \
                        "0.00225246, 0.005973468, 0.009352811, 0.01246454, 0.01980779, 0.02615391, 0.03180443, 0.04464248, 0.05536763, 0.06473253, 0.08561773, 0.102832, 0.1177853, 0.1510662, 0.1785447, 0.2024839, 0.2568369, 0.3089981, 0.3612584", \
                        "-0.007957689, -0.003349178, 0.0008353665, 0.004686847, 0.0137717, 0.02161541, 0.02859303, 0.0444269, 0.0576359, 0.069154, 0.09480176, 0.1158929, 0.134173, 0.1747372, 0.208106, 0.2371032, 0.3017564, 0.3556735, 0.4077767", \
                        "-0.01956706, -0.01418424, -0.009294369, -0.00479267, 0.005826778, 0.01499353, 0.02314636, 0.04163283, 0.05703781, 0.0704591, 0.1003088, 0.1248153, 0.1460291, 0.1930081, 0.2315592, 0.2649952, 0.3393701, 0.4007894, 0.4545179", \
                        "-0.03209984, -0.02602471, -0.02050222, -0.01541549, -0.003409393, 0.006957345, 0.01617698, 0.03707848, 0.05448405, 0.06964103, 0.1033132, 0.1309275, 0.1548066, 0.2076112, 0.2508682, 0.2883334, 0.3715154, 0.4400627, 0.4997246", \
                        "-0.06325217, -0.05580588, -0.04902186, -0.04276247, -0.02796338, -0.01516309, -0.003769641, 0.02206972, 0.04358186, 0.06229787, 0.103823, 0.1378152, 0.1671609, 0.2319068, 0.2847915, 0.3304905, 0.4316507, 0.5147351, 0.5868694", \
                        "-0.096425, -0.08782493, -0.07997191, -0.0727151, -0.05551786, -0.04061052, -0.02732785, 0.002833791, 0.02795788, 0.04981974, 0.09829251, 0.1379253, 0.1721066, 0.2473936, 0.3087811, 0.3617413, 0.4787234, 0.5745683, 0.6576507", \
                        "-0.1308932, -0.1212902, -0.1125049, -0.1043712, -0.08505473, -0.06827744, -0.0533043, -0.01925921, 0.009130324, 0.03384603, 0.08863163, 0.1334049, 0.1719926, 0.2568851, 0.3260002, 0.3855638, 0.5169188, 0.62435, 0.7173359" \
                    );
                }
                cell_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.02221438, 0.02462351, 0.02699835, 0.02934508, 0.03550225, 0.04153411, 0.04747716, 0.06302753, 0.07827783, 0.0933471, 0.1331169, 0.1725515, 0.2118317, 0.316394, 0.420759, 0.5250428, 0.8033608, 1.081586, 1.359784", \
                        "0.02390481, 0.02624489, 0.02856035, 0.03085551, 0.03690659, 0.04287087, 0.04876338, 0.06428001, 0.07955278, 0.09466529, 0.1345555, 0.1740864, 0.2134388, 0.3181226, 0.4225558, 0.5268829, 0.8052644, 1.083521, 1.361739", \
                        "0.02575386, 0.02804698, 0.0303214, 0.03257977, 0.03855081, 0.04445509, 0.05030893, 0.06575132, 0.08101006, 0.09613086, 0.1360838, 0.17568, 0.2150871, 0.3198706, 0.4243638, 0.5287304, 0.8071711, 1.085458, 1.363694", \
                        "0.02768327, 0.02994049, 0.03218386, 0.03441485, 0.04032423, 0.04617973, 0.05199406, 0.0673757, 0.08259446, 0.09770749, 0.137685, 0.1773236, 0.2167714, 0.3216365, 0.4261828, 0.530585, 0.8090809, 1.087397, 1.365651", \
                        "0.03229047, 0.03448438, 0.03667401, 0.03885789, 0.04466361, 0.05043648, 0.05618316, 0.07143111, 0.08657573, 0.1016295, 0.1415879, 0.1812681, 0.2207708, 0.3257702, 0.4304135, 0.5348858, 0.8134952, 1.091873, 1.370166", \
                        "0.03702074, 0.03916221, 0.04130848, 0.04345633, 0.04918464, 0.05489726, 0.06059403, 0.07574067, 0.09081313, 0.1058288, 0.1457026, 0.1853787, 0.2249007, 0.3299791, 0.4346925, 0.5392196, 0.8179244, 1.096358, 1.374686", \
                        "0.04124072, 0.04383716, 0.04602382, 0.0481395, 0.05380174, 0.05946503, 0.06512145, 0.08018603, 0.0951988, 0.1101699, 0.1499864, 0.1896152, 0.229135, 0.334252, 0.4390136, 0.5435833, 0.8223688, 1.100852, 1.379212", \
                        "0.04961719, 0.05274964, 0.05562846, 0.05830743, 0.06464549, 0.07021245, 0.07579409, 0.0907102, 0.1056148, 0.1205014, 0.1601661, 0.1997248, 0.2391704, 0.3442917, 0.4491084, 0.5537419, 0.8326652, 1.111242, 1.389668", \
                        "0.05706584, 0.06068412, 0.06400312, 0.06708591, 0.07446182, 0.08095029, 0.08664401, 0.1014389, 0.1162576, 0.1310773, 0.1706155, 0.2100896, 0.2495132, 0.3545327, 0.4593515, 0.5640161, 0.8430248, 1.12167, 1.400151", \
                        "0.06386326, 0.06792897, 0.07165428, 0.07511079, 0.08336261, 0.09059982, 0.09712915, 0.112279, 0.127024, 0.1417859, 0.181216, 0.2206196, 0.2599885, 0.3649154, 0.4697201, 0.5743813, 0.8534375, 1.132138, 1.410658", \
                        "0.07786166, 0.08284409, 0.08740661, 0.09163509, 0.1017084, 0.1105116, 0.1184238, 0.1366658, 0.152101, 0.1667514, 0.2059699, 0.2452302, 0.2844927, 0.3892851, 0.4939163, 0.5985479, 0.8776218, 1.156382, 1.434967", \
                        "0.09034499, 0.09611509, 0.1014036, 0.1063075, 0.1179885, 0.1281864, 0.1373374, 0.1583643, 0.1761875, 0.1919333, 0.2309736, 0.2701075, 0.3092776, 0.4139022, 0.5185076, 0.6229819, 0.9019893, 1.180763, 1.45937", \
                        "0.1018731, 0.1083273, 0.1142526, 0.1197541, 0.132874, 0.1443316, 0.1546089, 0.1781905, 0.1981215, 0.2157057, 0.2561196, 0.2951424, 0.3342269, 0.4387019, 0.5432096, 0.6476441, 0.9264941, 1.205254, 1.483877", \
                        "0.1262741, 0.1340055, 0.1411422, 0.147794, 0.1637304, 0.1777007, 0.1902532, 0.2190496, 0.2433332, 0.2646836, 0.3128031, 0.3531939, 0.3921031, 0.4962523, 0.6005443, 0.7048885, 0.9834713, 1.262014, 1.540596", \
                        "0.1488971, 0.1576269, 0.1657196, 0.1732913, 0.1915259, 0.2075949, 0.222075, 0.2553809, 0.283487, 0.308178, 0.3636603, 0.409822, 0.4502868, 0.5541377, 0.6582352, 0.7624373, 1.040802, 1.319222, 1.597616", \
                        "0.1704704, 0.1800207, 0.1889023, 0.1972374, 0.2174014, 0.2352614, 0.2514126, 0.2886909, 0.3202174, 0.3479241, 0.4101247, 0.4617264, 0.5068072, 0.6122339, 0.7161407, 0.8202009, 1.098389, 1.376622, 1.654975", \
                        "0.2178389, 0.22888, 0.2391977, 0.2489236, 0.2726188, 0.2938014, 0.3130982, 0.3580248, 0.3963027, 0.4300555, 0.5059076, 0.5687231, 0.6234064, 0.7455283, 0.8501541, 0.9538937, 1.231511, 1.509514, 1.787538", \
                        "0.2632272, 0.2754404, 0.2868797, 0.2976858, 0.3241337, 0.3479165, 0.3696925, 0.4207841, 0.464649, 0.5034953, 0.5911126, 0.6637613, 0.7269483, 0.8676066, 0.9838739, 1.088093, 1.365139, 1.642753, 1.920578", \
                        "0.3074018, 0.3205904, 0.3329656, 0.3446766, 0.3734071, 0.3993393, 0.4231777, 0.4794158, 0.5280246, 0.5712739, 0.6692472, 0.750697, 0.8215749, 0.9791452, 1.108971, 1.222067, 1.499144, 1.776397, 2.053965" \
                    );
                }
                fall_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.003319927, 0.003686442, 0.004081784, 0.004497898, 0.005675708, 0.006915713, 0.008232009, 0.01181733, 0.01540278, 0.01898704, 0.02855906, 0.03813306, 0.0477027, 0.07325652, 0.09881118, 0.124367, 0.1926076, 0.2608478, 0.3290896", \
                        "0.00420044, 0.004656765, 0.005010767, 0.00534589, 0.006349764, 0.007451238, 0.008613512, 0.01190394, 0.01540295, 0.01898738, 0.02855894, 0.03812966, 0.0477034, 0.07325945, 0.09881403, 0.1243676, 0.1926085, 0.2608483, 0.3290899", \
                        "0.004866826, 0.005374796, 0.005848717, 0.006295469, 0.007288698, 0.008255409, 0.009305845, 0.01235427, 0.01562253, 0.01902968, 0.02855965, 0.03813011, 0.04770162, 0.07326267, 0.09881351, 0.1243696, 0.1926083, 0.260849, 0.3290908", \
                        "0.005512156, 0.006065768, 0.006581849, 0.007067731, 0.00825305, 0.009250246, 0.01019084, 0.0130099, 0.01609526, 0.0193463, 0.02855997, 0.0381307, 0.04770188, 0.07325868, 0.09881528, 0.1243729, 0.1926122, 0.2608509, 0.3290919", \
                        "0.006926666, 0.007574305, 0.008175243, 0.008740247, 0.01011361, 0.01134583, 0.01247322, 0.01505563, 0.01774946, 0.02067052, 0.02914395, 0.03822314, 0.04770233, 0.07325698, 0.09881673, 0.1243814, 0.1926172, 0.2608542, 0.3290933", \
                        "0.00825255, 0.008985575, 0.009663086, 0.01029794, 0.01183657, 0.01321277, 0.01447103, 0.01743313, 0.01994558, 0.02256226, 0.030384, 0.03893782, 0.04794992, 0.07325922, 0.09881448, 0.1243699, 0.1926219, 0.2608538, 0.3290994", \
                        "0.009505068, 0.01031959, 0.01106894, 0.01176821, 0.01345794, 0.01496417, 0.0163392, 0.01957341, 0.02237881, 0.02484839, 0.03206, 0.04013202, 0.04873176, 0.07326168, 0.09881417, 0.1243722, 0.1926154, 0.2608538, 0.3290938", \
                        "0.01218685, 0.01317146, 0.01407192, 0.01490829, 0.01691334, 0.01868751, 0.02030278, 0.02408665, 0.02735919, 0.0302916, 0.0370625, 0.04412141, 0.0518619, 0.07452508, 0.09895198, 0.1243738, 0.1926184, 0.2608835, 0.32912", \
                        "0.01466497, 0.01580165, 0.01683802, 0.01779696, 0.02008646, 0.02210129, 0.02392769, 0.02819206, 0.03187153, 0.03516386, 0.04274342, 0.04928492, 0.05625091, 0.07724935, 0.100337, 0.1246904, 0.1926149, 0.2608655, 0.3291237", \
                        "0.01700207, 0.0182771, 0.01943659, 0.02050781, 0.02305829, 0.02529349, 0.02731323, 0.032014, 0.03606048, 0.03967582, 0.0479871, 0.05506855, 0.06150504, 0.08097252, 0.1028261, 0.1261462, 0.1926205, 0.2608542, 0.329112", \
                        "0.02202766, 0.02358371, 0.02499549, 0.0262962, 0.02937913, 0.03206717, 0.03448644, 0.04008455, 0.04487603, 0.04914543, 0.05893284, 0.06724239, 0.07461913, 0.09213417, 0.1114567, 0.132615, 0.1944383, 0.2608737, 0.3291025", \
                        "0.02671117, 0.02851394, 0.0301471, 0.03164819, 0.03519857, 0.03828675, 0.04105615, 0.04744298, 0.05289148, 0.05773066, 0.06880298, 0.07818173, 0.08649458, 0.1054729, 0.1228018, 0.1420331, 0.1996985, 0.2628114, 0.3291929", \
                        "0.03115855, 0.03318508, 0.0350182, 0.03670236, 0.04067642, 0.04412373, 0.04721217, 0.05431643, 0.0603568, 0.06571434, 0.07794111, 0.08828214, 0.09742947, 0.118279, 0.1359527, 0.1534742, 0.2073243, 0.2673953, 0.3311919", \
                        "0.04078663, 0.04327302, 0.04551858, 0.04757601, 0.05242108, 0.05660353, 0.06034145, 0.06890381, 0.07614957, 0.08256206, 0.09713213, 0.1094144, 0.1202559, 0.1448862, 0.1656799, 0.1840874, 0.2310434, 0.2848379, 0.3433071", \
                        "0.04980534, 0.05269848, 0.05530956, 0.05770292, 0.06332107, 0.0681604, 0.07246981, 0.08231474, 0.09061992, 0.09795092, 0.1145688, 0.1285408, 0.140855, 0.1687675, 0.1922698, 0.2130286, 0.2605015, 0.3087549, 0.3625022", \
                        "0.05839572, 0.06165699, 0.06460291, 0.06730117, 0.07363035, 0.07907111, 0.08390859, 0.09492016, 0.1041899, 0.1123511, 0.1308123, 0.1462997, 0.1599417, 0.1908074, 0.2167404, 0.2396083, 0.2916404, 0.3371072, 0.3865288", \
                        "0.07705315, 0.08106222, 0.08469258, 0.08802168, 0.09583005, 0.1025273, 0.1084623, 0.1219089, 0.1331531, 0.1430157, 0.1652339, 0.1838008, 0.2001096, 0.2369186, 0.2677551, 0.2949045, 0.3563859, 0.408239, 0.454239", \
                        "0.09463486, 0.09927561, 0.1035001, 0.1073834, 0.1165064, 0.1243292, 0.1312576, 0.1468951, 0.1599207, 0.1712992, 0.1968282, 0.2180869, 0.2367195, 0.2786911, 0.3137762, 0.3446266, 0.4143354, 0.472953, 0.5247088", \
                        "0.111501, 0.1166883, 0.1214319, 0.1258098, 0.1361168, 0.1449747, 0.1528195, 0.1704947, 0.1851584, 0.1979359, 0.2264965, 0.2501965, 0.2709244, 0.317536, 0.3564404, 0.3905909, 0.467715, 0.5323588, 0.5893892" \
                    );
                }
                receiver_capacitance1_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002583354, 0.0025886, 0.002593393, 0.002597603, 0.002608323, 0.002616215, 0.002625275, 0.002644731, 0.002659036, 0.002669822, 0.002688506, 0.002699423, 0.002706527, 0.002717141, 0.00272258, 0.002725881, 0.002730519, 0.002732778, 0.002734113", \
                        "0.002627638, 0.002631293, 0.002634567, 0.002637537, 0.002644163, 0.002650234, 0.002652579, 0.002665529, 0.00267562, 0.002683628, 0.002698403, 0.002707595, 0.002713802, 0.002723413, 0.002728493, 0.002731627, 0.002736095, 0.002738298, 0.002739609", \
                        "0.0026538, 0.002656604, 0.002659112, 0.002661359, 0.002666402, 0.002670593, 0.002674243, 0.002679596, 0.002687084, 0.002693217, 0.002705088, 0.002712873, 0.002718309, 0.002727012, 0.002731752, 0.002734723, 0.002739021, 0.002741166, 0.002742451", \
                        "0.002671318, 0.002673561, 0.002675577, 0.002677398, 0.002681506, 0.002684572, 0.002687578, 0.002691684, 0.002695583, 0.002700429, 0.002710134, 0.002716777, 0.002721556, 0.002729449, 0.002733872, 0.002736689, 0.002740821, 0.002742909, 0.002744168", \
                        "0.002696133, 0.002697618, 0.002698959, 0.002700166, 0.002702918, 0.00270514, 0.002706783, 0.002710711, 0.002712384, 0.002711893, 0.002719832, 0.002723152, 0.002726764, 0.002733118, 0.002736898, 0.002739389, 0.002748988, 0.002745123, 0.002746322", \
                        "0.002710697, 0.002711742, 0.002712697, 0.00271357, 0.002715571, 0.002717184, 0.002718489, 0.00272111, 0.00272312, 0.002724061, 0.002724024, 0.002727575, 0.002730374, 0.002735552, 0.002738799, 0.002741007, 0.002744455, 0.002746295, 0.002747436", \
                        "0.002720423, 0.002721187, 0.002721891, 0.00272254, 0.002724045, 0.002725281, 0.002726319, 0.002728909, 0.002729827, 0.002730829, 0.002732367, 0.002730897, 0.00273312, 0.002746578, 0.002740196, 0.002742157, 0.002745311, 0.002747038, 0.002748125", \
                        "0.002734156, 0.002734549, 0.002734924, 0.002735275, 0.002736105, 0.002736885, 0.002737403, 0.002738605, 0.002739225, 0.002739655, 0.002739701, 0.002739445, 0.00273758, 0.002740864, 0.002742491, 0.002744001, 0.00274658, 0.002748074, 0.002749044", \
                        "0.002742213, 0.002742398, 0.00274258, 0.002742765, 0.002743234, 0.002743642, 0.002743996, 0.00274472, 0.002745168, 0.002745363, 0.002746125, 0.002745593, 0.002745826, 0.002742591, 0.002744111, 0.002745289, 0.002747412, 0.00275035, 0.002749573", \
                        "0.002747564, 0.002747635, 0.00274771, 0.002748377, 0.002748018, 0.002748242, 0.002748442, 0.002748869, 0.00274911, 0.002749246, 0.00274913, 0.002749408, 0.002749238, 0.002744188, 0.002745351, 0.002746282, 0.00274804, 0.002749165, 0.002749938", \
                        "0.002755344, 0.002754993, 0.002754948, 0.00275491, 0.002754846, 0.002754815, 0.002754812, 0.00275483, 0.002754834, 0.002754866, 0.002754598, 0.00275453, 0.002754197, 0.002752253, 0.002747374, 0.002747939, 0.0027491, 0.002749917, 0.002750514", \
                        "0.002759376, 0.002759263, 0.002759164, 0.002759077, 0.002758883, 0.002758736, 0.002758619, 0.002758414, 0.002758268, 0.002758137, 0.002757751, 0.00275742, 0.002756971, 0.002755485, 0.00275509, 0.002748894, 0.002749871, 0.002750467, 0.002750928", \
                        "0.002762214, 0.002762077, 0.002761953, 0.002761842, 0.002761907, 0.002761375, 0.0027612, 0.002761452, 0.002760615, 0.002760435, 0.002759982, 0.002759675, 0.002759135, 0.002757852, 0.002756793, 0.002751718, 0.002750476, 0.002750909, 0.002751264", \
                        "0.002766127, 0.002765975, 0.002765835, 0.002765705, 0.002765395, 0.002765131, 0.002764901, 0.002764409, 0.002764029, 0.002763752, 0.002763143, 0.002762739, 0.002762366, 0.002763138, 0.002760196, 0.002759717, 0.002753722, 0.002751691, 0.002751875", \
                        "0.002768505, 0.002768352, 0.002768206, 0.002768068, 0.002767735, 0.002767687, 0.002767174, 0.002766562, 0.002766128, 0.002765795, 0.002765083, 0.002764569, 0.002764211, 0.002763185, 0.002762521, 0.002761548, 0.002756654, 0.002754605, 0.002752469", \
                        "0.002770524, 0.002770128, 0.00276998, 0.002769843, 0.002769503, 0.002769201, 0.002768926, 0.002768308, 0.002767809, 0.002767381, 0.002766487, 0.002765959, 0.002765513, 0.00276455, 0.002763861, 0.002762898, 0.002761016, 0.002756432, 0.002755089", \
                        "0.002772756, 0.00277262, 0.002772491, 0.002772366, 0.002772055, 0.002771772, 0.00277151, 0.0027709, 0.002770387, 0.002769945, 0.002769034, 0.002768319, 0.002767805, 0.002766644, 0.002765906, 0.002765454, 0.002763792, 0.002762214, 0.002759169", \
                        "0.002774139, 0.002774208, 0.002773908, 0.002773799, 0.002773522, 0.002773267, 0.002773105, 0.002772462, 0.002771975, 0.002771556, 0.002770617, 0.002769924, 0.002769351, 0.002768237, 0.002767339, 0.002766744, 0.002765319, 0.002761973, 0.002763979", \
                        "0.002775024, 0.002774921, 0.002774821, 0.002774724, 0.002774478, 0.002774247, 0.002774031, 0.002773511, 0.00277305, 0.002772656, 0.002771763, 0.002771033, 0.002770451, 0.002769337, 0.002768522, 0.002767795, 0.002766378, 0.00276524, 0.002764675" \
                    );
                }
                receiver_capacitance1_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.002213357, 0.002257057, 0.00229468, 0.002326477, 0.002392076, 0.002437747, 0.002470826, 0.002525254, 0.002555066, 0.002575658, 0.002598733, 0.002609602, 0.002617328, 0.002627854, 0.002632832, 0.002635729, 0.002639653, 0.002641505, 0.002642583", \
                        "0.002289742, 0.002320494, 0.002348083, 0.002372584, 0.002425084, 0.002463356, 0.002491931, 0.002540472, 0.002567873, 0.002585088, 0.002609199, 0.002620197, 0.002625036, 0.002635093, 0.002639862, 0.002642642, 0.00264641, 0.00264819, 0.002649226", \
                        "0.002352824, 0.002374003, 0.002393997, 0.002412445, 0.002453865, 0.002485507, 0.002509847, 0.002552532, 0.002577364, 0.002593239, 0.002615999, 0.002626863, 0.002633007, 0.002639021, 0.002643576, 0.002646236, 0.002649848, 0.002651557, 0.002652552", \
                        "0.002406224, 0.002420111, 0.002434122, 0.00244765, 0.002479696, 0.002505471, 0.002525945, 0.002563071, 0.002585345, 0.002599853, 0.002621082, 0.002631456, 0.002637446, 0.002644624, 0.002645931, 0.002648472, 0.00265193, 0.002653568, 0.002654524", \
                        "0.002504064, 0.002506348, 0.002510489, 0.002515651, 0.002530983, 0.002545669, 0.002558531, 0.002584209, 0.002600943, 0.002612365, 0.00262985, 0.002640166, 0.002643836, 0.002650211, 0.002651959, 0.002651548, 0.002660303, 0.002656134, 0.002657", \
                        "0.002578537, 0.002573269, 0.002570823, 0.002570247, 0.002573563, 0.002579805, 0.002586595, 0.002602614, 0.002614408, 0.00262297, 0.002636846, 0.002644232, 0.002648642, 0.002654335, 0.002657026, 0.002656814, 0.002656262, 0.002657586, 0.002658363", \
                        "0.002637287, 0.002626755, 0.002619903, 0.002615081, 0.002609514, 0.002609226, 0.002611166, 0.002619092, 0.002626533, 0.002632503, 0.002642976, 0.002648931, 0.002652644, 0.002657704, 0.002659142, 0.002659906, 0.002657457, 0.002658627, 0.002659317", \
                        "0.00272741, 0.00271191, 0.002699547, 0.002689535, 0.002672845, 0.00266297, 0.00265741, 0.002651431, 0.002650856, 0.002651791, 0.002655323, 0.00265814, 0.00266013, 0.002663028, 0.002664373, 0.00266469, 0.0026649, 0.002660419, 0.00266091", \
                        "0.002788097, 0.002769571, 0.002755296, 0.002743584, 0.002720271, 0.00270441, 0.002693633, 0.002677386, 0.002671371, 0.002668309, 0.002666125, 0.002666169, 0.002666596, 0.002667613, 0.002668007, 0.002668314, 0.002667882, 0.002666013, 0.002662124", \
                        "0.002836853, 0.002813221, 0.002795781, 0.002782196, 0.002756379, 0.002738494, 0.002725242, 0.002702867, 0.002690865, 0.002684055, 0.002675911, 0.002673449, 0.002672437, 0.002671513, 0.002672761, 0.002670936, 0.002670187, 0.002668798, 0.002667482", \
                        "0.002934824, 0.002899102, 0.002872712, 0.00285239, 0.002815522, 0.002792261, 0.002775889, 0.0027476, 0.002730001, 0.002718177, 0.002700481, 0.002692059, 0.002687436, 0.002681006, 0.002678484, 0.002676996, 0.002674432, 0.002673167, 0.002671602", \
                        "0.003020024, 0.00297433, 0.002940117, 0.002913676, 0.002865003, 0.002834639, 0.002813346, 0.002778887, 0.002758515, 0.002744327, 0.002721168, 0.002708702, 0.002701051, 0.002690474, 0.00268563, 0.002682913, 0.002678716, 0.002676639, 0.002674906", \
                        "0.003095644, 0.003041986, 0.003001241, 0.002969281, 0.002910237, 0.002872739, 0.002846768, 0.002804793, 0.002780976, 0.00276505, 0.002738641, 0.00272335, 0.002713607, 0.002699319, 0.002692425, 0.002688305, 0.00268266, 0.002679697, 0.002677754", \
                        "0.00324123, 0.003175604, 0.003123991, 0.00308252, 0.003003728, 0.00295253, 0.002916334, 0.002857488, 0.002824404, 0.002802935, 0.002769748, 0.002750799, 0.002737948, 0.002717559, 0.002706692, 0.002700132, 0.002690758, 0.002686098, 0.002683203", \
                        "0.003355478, 0.003284522, 0.00322685, 0.003179071, 0.003085912, 0.003023547, 0.002978988, 0.002905169, 0.002863201, 0.002835971, 0.002794667, 0.002772266, 0.002757403, 0.002733286, 0.002719619, 0.002710952, 0.002698304, 0.002691901, 0.002688128", \
                        "0.003446233, 0.003374093, 0.00331343, 0.00326219, 0.003159051, 0.003088027, 0.003036422, 0.002949525, 0.002899415, 0.002866731, 0.002817181, 0.002790764, 0.002773727, 0.00274682, 0.002731141, 0.002720854, 0.002705362, 0.002697569, 0.002692721", \
                        "0.003583134, 0.003532408, 0.0034682, 0.003414083, 0.003299897, 0.003216188, 0.003153082, 0.003042121, 0.002976027, 0.002932136, 0.002864679, 0.002828788, 0.002806212, 0.002772339, 0.002753422, 0.002740648, 0.002720713, 0.002709355, 0.002703507", \
                        "0.003607098, 0.003599525, 0.003576927, 0.003532673, 0.003410534, 0.003321313, 0.003251351, 0.003123897, 0.003045138, 0.002991861, 0.002908577, 0.002863723, 0.002835535, 0.002793899, 0.002771673, 0.002757089, 0.002733513, 0.002720189, 0.002711611", \
                        "0.003609956, 0.003609004, 0.003605573, 0.003595277, 0.003503282, 0.003408378, 0.003335323, 0.003196679, 0.003108108, 0.003047009, 0.002949812, 0.002896737, 0.002863176, 0.002813663, 0.002787853, 0.002771326, 0.002745125, 0.002729997, 0.00272005" \
                    );
                }
                receiver_capacitance2_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002561225, 0.002565085, 0.002568003, 0.002570386, 0.002573282, 0.002572888, 0.002572843, 0.002570587, 0.002567721, 0.002565136, 0.002560104, 0.002556955, 0.002554859, 0.002551688, 0.002550049, 0.002549053, 0.002547646, 0.002546957, 0.002546547", \
                        "0.002608595, 0.002603669, 0.002600105, 0.002597366, 0.002592378, 0.002588299, 0.002583919, 0.002577997, 0.002573519, 0.002569995, 0.002563545, 0.002559575, 0.002556913, 0.002552844, 0.002550715, 0.002549409, 0.002547555, 0.002546643, 0.002546099", \
                        "0.002659951, 0.002646298, 0.002636376, 0.002628777, 0.002615014, 0.002606171, 0.002599736, 0.002587428, 0.002580711, 0.002575898, 0.002567651, 0.002562744, 0.002559483, 0.002554489, 0.002551867, 0.002550251, 0.002547953, 0.00254682, 0.002546145", \
                        "0.002714461, 0.002691705, 0.00267513, 0.002662504, 0.00263981, 0.002625898, 0.002615785, 0.002601108, 0.002588803, 0.002582464, 0.002572123, 0.002566179, 0.002562279, 0.002556333, 0.002553211, 0.00255129, 0.00254855, 0.002547198, 0.002546392", \
                        "0.002846076, 0.002802012, 0.002769914, 0.002745456, 0.002701681, 0.002674733, 0.002656559, 0.002627083, 0.002611671, 0.002599248, 0.002587968, 0.00257471, 0.002569175, 0.002560909, 0.002556644, 0.002554019, 0.002552995, 0.002548421, 0.002547317", \
                        "0.002976255, 0.002912813, 0.002866129, 0.002830368, 0.002766077, 0.002726415, 0.002699456, 0.002656828, 0.002633294, 0.002618733, 0.002595356, 0.002583823, 0.002576589, 0.002565917, 0.002560411, 0.002557037, 0.002552232, 0.002549861, 0.002548447", \
                        "0.003098759, 0.00301959, 0.002960157, 0.002914127, 0.002830588, 0.002778679, 0.002743264, 0.002687464, 0.002656629, 0.002637249, 0.002608442, 0.002593175, 0.002584117, 0.00257276, 0.002564223, 0.002560119, 0.00255428, 0.002551394, 0.002549671", \
                        "0.00334416, 0.003243692, 0.003160663, 0.00309575, 0.002974766, 0.002897394, 0.002843892, 0.002758455, 0.002711827, 0.002682327, 0.002639495, 0.002617593, 0.002601922, 0.002582855, 0.002573078, 0.002567251, 0.002559011, 0.002554949, 0.002552524", \
                        "0.003495848, 0.003424706, 0.003344258, 0.00326538, 0.003109039, 0.00301061, 0.002941357, 0.002828923, 0.002766655, 0.002727198, 0.002668548, 0.002639306, 0.002620679, 0.002594665, 0.002582032, 0.002574434, 0.002563756, 0.00255881, 0.002555395", \
                        "0.003563362, 0.003525783, 0.003473929, 0.003411805, 0.003239962, 0.00311731, 0.003034298, 0.002897724, 0.002820916, 0.002771814, 0.002699442, 0.002661913, 0.002639185, 0.002606765, 0.002591083, 0.002581689, 0.002568538, 0.002562111, 0.002558286", \
                        "0.003603359, 0.00359747, 0.003586161, 0.003567827, 0.00348181, 0.003360186, 0.003241067, 0.00304778, 0.002941532, 0.002872187, 0.002768317, 0.002714475, 0.002681707, 0.002636029, 0.002611982, 0.002598395, 0.002579491, 0.002570306, 0.002564856", \
                        "0.003609686, 0.003608925, 0.003607017, 0.003603098, 0.003575841, 0.003516532, 0.003429859, 0.003191397, 0.003054991, 0.002968283, 0.002835871, 0.002766556, 0.002724076, 0.002663911, 0.002633214, 0.002615936, 0.002590453, 0.002578487, 0.002571403", \
                        "0.003611857, 0.003611796, 0.003611528, 0.003610805, 0.003603454, 0.003580751, 0.003536467, 0.003341152, 0.003164837, 0.00305946, 0.002901379, 0.00281731, 0.002765516, 0.002691454, 0.002654638, 0.002632842, 0.002601395, 0.002586642, 0.002577919", \
                        "0.003614069, 0.00361415, 0.00361422, 0.003614273, 0.003614126, 0.003612439, 0.003606544, 0.003547253, 0.003419175, 0.003273041, 0.003044261, 0.002930244, 0.002858372, 0.002754389, 0.002702082, 0.002670318, 0.002626822, 0.002605337, 0.00259284", \
                        "0.00361491, 0.003615011, 0.003615109, 0.0036152, 0.003615404, 0.003615472, 0.003614989, 0.003602476, 0.00355294, 0.003460163, 0.003182507, 0.003036673, 0.002947349, 0.002815564, 0.002748496, 0.002708289, 0.00265171, 0.002624057, 0.002607732", \
                        "0.003615126, 0.003615239, 0.003615348, 0.003615447, 0.003615695, 0.003615902, 0.003616033, 0.003613964, 0.003598589, 0.003556266, 0.003331447, 0.003139092, 0.003032061, 0.002875217, 0.002794368, 0.002745537, 0.002676591, 0.002642952, 0.002622486", \
                        "0.003615226, 0.00361533, 0.003615431, 0.003615528, 0.003615772, 0.003615994, 0.003616199, 0.003616625, 0.003616182, 0.003611896, 0.003545066, 0.00338891, 0.003226523, 0.003005764, 0.002896339, 0.002828844, 0.002732093, 0.002684762, 0.002656545", \
                        "0.003615209, 0.003615302, 0.003615391, 0.003615478, 0.003615701, 0.003615907, 0.003616098, 0.003616557, 0.003616912, 0.003616841, 0.003603165, 0.003538561, 0.003419865, 0.003128847, 0.002992829, 0.002908573, 0.002786585, 0.002725748, 0.002689368", \
                        "0.003615176, 0.003615257, 0.003615337, 0.003615415, 0.003615614, 0.003615803, 0.00361598, 0.003616409, 0.003616788, 0.003617078, 0.003615045, 0.003593983, 0.003534365, 0.003262058, 0.003084482, 0.002985138, 0.002839742, 0.002766318, 0.002722328" \
                    );
                }
                receiver_capacitance2_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.003515903, 0.003378731, 0.003274835, 0.003193306, 0.003042674, 0.002947571, 0.002882355, 0.002779808, 0.002725106, 0.002691368, 0.00264366, 0.002618576, 0.002604874, 0.002586129, 0.002577217, 0.002572012, 0.002564934, 0.002561582, 0.002559626", \
                        "0.003847484, 0.003689755, 0.003537996, 0.003418824, 0.003217131, 0.003091237, 0.003004215, 0.002865888, 0.002791114, 0.002744561, 0.002678076, 0.002645506, 0.002623809, 0.002596996, 0.002584171, 0.002576656, 0.002566406, 0.002561537, 0.002558692", \
                        "0.003947078, 0.00387854, 0.003787091, 0.003678438, 0.003397043, 0.003229526, 0.003122027, 0.002950817, 0.002857244, 0.002798544, 0.002713817, 0.002671653, 0.002646359, 0.00261003, 0.002593326, 0.00258351, 0.002570096, 0.002563713, 0.002559979", \
                        "0.003935509, 0.003908796, 0.00387015, 0.003817007, 0.003610838, 0.003387764, 0.003239376, 0.003033927, 0.002922585, 0.002852271, 0.002749971, 0.002698676, 0.002667795, 0.002624784, 0.002603301, 0.002591205, 0.002574646, 0.002566755, 0.002562135", \
                        "0.003858715, 0.003855869, 0.003850304, 0.003841948, 0.003799185, 0.003711505, 0.003578293, 0.003229354, 0.003069569, 0.002973841, 0.002833168, 0.002761793, 0.002718686, 0.002658362, 0.002629484, 0.002610301, 0.00258833, 0.002575168, 0.002568512", \
                        "0.003791771, 0.003796949, 0.003799254, 0.003799574, 0.003793157, 0.003773488, 0.003731492, 0.003489088, 0.003228204, 0.003093001, 0.002914951, 0.002824318, 0.002769231, 0.002691613, 0.002653151, 0.002631586, 0.002599071, 0.002584269, 0.002575585", \
                        "0.003737568, 0.003748037, 0.003755038, 0.003759652, 0.003764744, 0.003762853, 0.003753076, 0.003653074, 0.003437721, 0.003229697, 0.0029952, 0.002885963, 0.002819258, 0.002724659, 0.002678791, 0.002651187, 0.002611827, 0.002593604, 0.002582903", \
                        "0.003653261, 0.003668722, 0.003681047, 0.003691025, 0.003707627, 0.003717395, 0.003722854, 0.003721875, 0.003681674, 0.003577879, 0.003194646, 0.003025056, 0.002932463, 0.002800838, 0.002735509, 0.002696695, 0.002642126, 0.00261542, 0.002600107", \
                        "0.003595716, 0.003614154, 0.003628402, 0.003640089, 0.003663337, 0.003679135, 0.003689849, 0.003705848, 0.003706586, 0.003686414, 0.003460409, 0.003177977, 0.003043604, 0.002875315, 0.002792013, 0.002741798, 0.002671977, 0.002639023, 0.002617512", \
                        "0.00354884, 0.003572446, 0.003589861, 0.003603425, 0.003629189, 0.003647024, 0.003660228, 0.003682637, 0.003693806, 0.003696401, 0.003617027, 0.003384388, 0.003168338, 0.002948615, 0.002847627, 0.00278685, 0.00270167, 0.002660667, 0.002636381", \
                        "0.003453334, 0.003489035, 0.003515405, 0.003535711, 0.003572538, 0.003595761, 0.003612098, 0.003640303, 0.003657822, 0.003669515, 0.003681184, 0.00364102, 0.003516523, 0.003120874, 0.002972016, 0.002887571, 0.002769079, 0.002710697, 0.002676488", \
                        "0.00336946, 0.003415137, 0.003449333, 0.00347587, 0.003524397, 0.003554911, 0.003575994, 0.003610383, 0.003630694, 0.003644825, 0.003667524, 0.003673524, 0.003648639, 0.003362734, 0.003098806, 0.002985417, 0.002834441, 0.002760047, 0.002715949", \
                        "0.003294666, 0.003348308, 0.003389037, 0.003420984, 0.003479997, 0.003517466, 0.003543411, 0.003585326, 0.003609089, 0.003624967, 0.003651242, 0.003665702, 0.003668931, 0.003550112, 0.003269828, 0.003086191, 0.002898572, 0.002808681, 0.002754924", \
                        "0.003150146, 0.003215757, 0.003267357, 0.003308817, 0.003387581, 0.003438878, 0.00347493, 0.003533726, 0.003566766, 0.003588196, 0.003621292, 0.003640157, 0.00365282, 0.003661169, 0.003586499, 0.003407992, 0.003044874, 0.002918132, 0.002843309", \
                        "0.003036473, 0.003107415, 0.003165217, 0.003212843, 0.003305978, 0.003368321, 0.003412861, 0.003486636, 0.003528566, 0.003555762, 0.003596988, 0.003619321, 0.003634121, 0.003657254, 0.003656256, 0.003602253, 0.003230891, 0.003025906, 0.002929496", \
                        "0.00294614, 0.003018209, 0.003078861, 0.003130091, 0.003233207, 0.003304211, 0.003355799, 0.003442655, 0.003492731, 0.003525384, 0.003574864, 0.003601221, 0.003618203, 0.00364493, 0.003658387, 0.003652925, 0.003444869, 0.003148678, 0.003014778", \
                        "0.002809644, 0.002860358, 0.002924556, 0.002978664, 0.003092829, 0.00317652, 0.003239758, 0.003350536, 0.003416601, 0.003460466, 0.003527864, 0.003563705, 0.003586236, 0.003620008, 0.003638818, 0.003651061, 0.003640553, 0.003496121, 0.003267105", \
                        "0.002785926, 0.002793489, 0.002816076, 0.002860322, 0.002982441, 0.003071646, 0.003141593, 0.003269016, 0.003347749, 0.003401002, 0.003484234, 0.003529044, 0.003557193, 0.00359874, 0.003620892, 0.003635398, 0.003655721, 0.003631573, 0.003521398", \
                        "0.002783225, 0.002784166, 0.002787588, 0.002797877, 0.002889853, 0.002984742, 0.003057973, 0.003196398, 0.003284943, 0.003346021, 0.00344317, 0.003496205, 0.003529731, 0.003579164, 0.003604907, 0.003621374, 0.003647154, 0.003654907, 0.003625184" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.01519396, 0.01811679, 0.02104019, 0.02396251, 0.03176316, 0.03956616, 0.04736418, 0.06818785, 0.08900895, 0.10983, 0.1654297, 0.2210267, 0.2766243, 0.4250865, 0.5735493, 0.7220108, 1.118454, 1.514889, 1.911335", \
                        "0.01519467, 0.01811765, 0.02104005, 0.023962, 0.03176361, 0.03956472, 0.04736632, 0.06819002, 0.08900997, 0.1098324, 0.1654298, 0.2210274, 0.2766251, 0.4250866, 0.5735493, 0.7220109, 1.118454, 1.514889, 1.911335", \
                        "0.01519452, 0.01811751, 0.02103953, 0.02396248, 0.0317634, 0.03956467, 0.04736428, 0.06819338, 0.08901189, 0.1098307, 0.1654312, 0.2210279, 0.2766259, 0.4250875, 0.5735497, 0.7220111, 1.118454, 1.514889, 1.911335", \
                        "0.0151948, 0.01811773, 0.02103978, 0.02396197, 0.03176428, 0.03956472, 0.04736288, 0.06818822, 0.08901532, 0.1098358, 0.1654321, 0.221029, 0.2766267, 0.4250879, 0.5735505, 0.7220117, 1.118454, 1.514889, 1.911335", \
                        "0.01577916, 0.01835495, 0.0210492, 0.02396142, 0.03176309, 0.03956454, 0.04736358, 0.06818738, 0.08901181, 0.1098376, 0.1654365, 0.2210334, 0.2766282, 0.4250898, 0.5735505, 0.7220118, 1.118454, 1.514889, 1.911335", \
                        "0.01735658, 0.01969786, 0.02215885, 0.0247105, 0.03185454, 0.03956468, 0.04736346, 0.06818967, 0.08901316, 0.109836, 0.1654366, 0.221034, 0.2766336, 0.4250885, 0.5735539, 0.722013, 1.118456, 1.51489, 1.911335", \
                        "0.01929762, 0.02141652, 0.02367974, 0.02605473, 0.03278745, 0.03991825, 0.04736512, 0.06818728, 0.08901225, 0.1098359, 0.1654374, 0.2210446, 0.2766409, 0.4250955, 0.5735563, 0.7220143, 1.118457, 1.514891, 1.911336", \
                        "0.02431384, 0.02635618, 0.02819106, 0.03018777, 0.03606257, 0.04247071, 0.04924459, 0.06850132, 0.08901235, 0.1098361, 0.1654382, 0.2210377, 0.2766523, 0.4251051, 0.5735538, 0.7220224, 1.11846, 1.514894, 1.911339", \
                        "0.02799139, 0.03066445, 0.03314262, 0.03529551, 0.04038592, 0.04614762, 0.05235598, 0.07035158, 0.08966501, 0.1098359, 0.1654359, 0.2210335, 0.2766399, 0.4251163, 0.5735537, 0.7220259, 1.118466, 1.514891, 1.911342", \
                        "0.03148696, 0.03440556, 0.03709241, 0.0396057, 0.04540155, 0.05057809, 0.05627213, 0.07311002, 0.09147592, 0.1108171, 0.1654331, 0.2210389, 0.2766396, 0.4251323, 0.5735793, 0.722041, 1.118465, 1.514892, 1.911343", \
                        "0.03885048, 0.04233105, 0.04550812, 0.04845139, 0.05550576, 0.06176873, 0.06726508, 0.08178191, 0.0982043, 0.1158619, 0.1667748, 0.2210352, 0.2766328, 0.4251101, 0.5736212, 0.7220486, 1.118497, 1.514914, 1.91134", \
                        "0.04536397, 0.04940066, 0.05306168, 0.05643135, 0.06444405, 0.07146845, 0.07784583, 0.09253525, 0.107292, 0.1234743, 0.1711202, 0.2227257, 0.2767273, 0.4251045, 0.5735812, 0.7221152, 1.118508, 1.514907, 1.911373", \
                        "0.05119995, 0.05576475, 0.05990041, 0.06369757, 0.07264945, 0.08043955, 0.0874519, 0.1038303, 0.1179133, 0.1328024, 0.1774819, 0.2266879, 0.2786739, 0.4250945, 0.5735818, 0.7221051, 1.118555, 1.514899, 1.911394", \
                        "0.06281597, 0.06848313, 0.07361558, 0.07832743, 0.08938216, 0.09889774, 0.1073552, 0.1267638, 0.1433562, 0.1582876, 0.1972869, 0.2415663, 0.2893217, 0.4271071, 0.5735736, 0.7220371, 1.118575, 1.514984, 1.911358", \
                        "0.07279243, 0.07935615, 0.0853457, 0.0908602, 0.1038367, 0.1149792, 0.124846, 0.1472344, 0.1660835, 0.1828008, 0.2216531, 0.2618011, 0.3058556, 0.4355154, 0.5756443, 0.7220309, 1.118478, 1.514941, 1.911403", \
                        "0.08178267, 0.08908081, 0.09578711, 0.1019922, 0.1166725, 0.1293196, 0.1405153, 0.1657931, 0.1868593, 0.2054024, 0.2478, 0.2855241, 0.3263297, 0.4485969, 0.5828286, 0.7242209, 1.118493, 1.515051, 1.911498", \
                        "0.1004337, 0.1089951, 0.11695, 0.124389, 0.1422654, 0.1578693, 0.1717777, 0.2032213, 0.2292206, 0.2518014, 0.3023339, 0.3448673, 0.3828904, 0.4908236, 0.6128486, 0.7438811, 1.119849, 1.51496, 1.911435", \
                        "0.117554, 0.1269839, 0.135831, 0.1441832, 0.1644559, 0.1824053, 0.1985637, 0.2353703, 0.2659025, 0.2923387, 0.3508406, 0.3992037, 0.4418083, 0.5439855, 0.6555706, 0.7774019, 1.133471, 1.516166, 1.911517", \
                        "0.133863, 0.1439535, 0.1534772, 0.1625048, 0.1846559, 0.2044927, 0.2224885, 0.2639263, 0.2985522, 0.3285782, 0.3947211, 0.4488335, 0.4959856, 0.6034866, 0.7067188, 0.8203824, 1.158231, 1.526154, 1.912291" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
