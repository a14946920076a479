/* mlp_plain_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("mlp_plain_tt") {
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
    cell ("sky130_fd_sc_hd__inv_1") {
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
            capacitance : 0.001935586;
            direction : "input";
            fall_capacitance : 0.001764427;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001935586;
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
                        "0.01026649, 0.0113226, 0.01234352, 0.01333794, 0.0159089, 0.01840817, 0.02086964, 0.02735571, 0.03378351, 0.04019297, 0.05726333, 0.07430843, 0.09134403, 0.1368164, 0.182279, 0.2277376, 0.3491205, 0.4704973, 0.591876", \
                        "0.0117743, 0.01284498, 0.0138625, 0.01485883, 0.01744389, 0.01995901, 0.02243408, 0.02894517, 0.03539151, 0.04180948, 0.05888878, 0.07594055, 0.09298078, 0.138459, 0.1839245, 0.2293847, 0.3507699, 0.4721479, 0.5935271", \
                        "0.01291538, 0.01423775, 0.0154128, 0.01642469, 0.0190094, 0.02153152, 0.0240146, 0.03054362, 0.03700162, 0.04342795, 0.06051689, 0.07757512, 0.09461877, 0.1401025, 0.1855706, 0.2310323, 0.3524197, 0.4737986, 0.5951785", \
                        "0.01387463, 0.01535712, 0.01667593, 0.01787258, 0.02060084, 0.02312318, 0.0256098, 0.03215037, 0.03861758, 0.04505027, 0.06215562, 0.07921108, 0.09625834, 0.1417466, 0.1872169, 0.2326804, 0.3540696, 0.4754495, 0.59683", \
                        "0.01563116, 0.01743603, 0.01904449, 0.02050568, 0.02390087, 0.02679968, 0.0293366, 0.03588378, 0.0423623, 0.04880515, 0.06592866, 0.08300143, 0.1000417, 0.1455397, 0.1910147, 0.2364808, 0.3578741, 0.4792559, 0.6006374", \
                        "0.0169713, 0.01905553, 0.02091485, 0.0226051, 0.02653585, 0.02989058, 0.03286227, 0.03965556, 0.04613379, 0.05257999, 0.06971346, 0.08679323, 0.1038497, 0.1493358, 0.1948154, 0.2402838, 0.3616798, 0.4830629, 0.6044456", \
                        "0.01803303, 0.02036911, 0.02245336, 0.02434918, 0.02876055, 0.03252656, 0.0358603, 0.04342231, 0.04993062, 0.05637397, 0.07350939, 0.09059258, 0.107652, 0.1531548, 0.1986193, 0.2440889, 0.3654865, 0.4868718, 0.6082545", \
                        "0.0197747, 0.02262374, 0.02516501, 0.02747683, 0.0328592, 0.03745641, 0.04152516, 0.05073548, 0.05844081, 0.0651882, 0.08230106, 0.09937941, 0.1164397, 0.1619477, 0.2074243, 0.2528685, 0.3742691, 0.4956546, 0.6170383", \
                        "0.02085712, 0.02415805, 0.02710029, 0.02977623, 0.03600579, 0.0413269, 0.04603624, 0.0566894, 0.06558416, 0.07337456, 0.09114834, 0.1082072, 0.1252576, 0.1707572, 0.2162333, 0.2616968, 0.3830575, 0.5044429, 0.6258246", \
                        "0.02149494, 0.0252049, 0.02851125, 0.03151707, 0.0385124, 0.04448658, 0.04977318, 0.0617276, 0.07169889, 0.08042085, 0.09999312, 0.1170724, 0.1341053, 0.1795839, 0.2250535, 0.2705144, 0.3918517, 0.5132352, 0.6346177", \
                        "0.02184238, 0.02638636, 0.03043421, 0.03411264, 0.04266855, 0.04997122, 0.05642959, 0.07102579, 0.08318516, 0.09380428, 0.1175588, 0.1372572, 0.1546102, 0.2000021, 0.2454349, 0.2908768, 0.4122282, 0.533522, 0.6548994", \
                        "0.02115627, 0.02642829, 0.0311241, 0.03539153, 0.04531531, 0.05378064, 0.06126666, 0.07817362, 0.09224654, 0.1045267, 0.13195, 0.1546342, 0.1744138, 0.2205154, 0.2658846, 0.3112922, 0.4326025, 0.5539369, 0.6752012", \
                        "0.01978322, 0.02571073, 0.03098964, 0.03578769, 0.04694425, 0.05646168, 0.06487477, 0.0838706, 0.09967236, 0.1134536, 0.1441957, 0.1695823, 0.1916841, 0.2411175, 0.2864031, 0.3317607, 0.4530089, 0.5743127, 0.6956443", \
                        "0.01491647, 0.02216217, 0.02861659, 0.03448479, 0.04813402, 0.05978096, 0.07007813, 0.09331828, 0.1126377, 0.1294721, 0.1669678, 0.1978639, 0.2247031, 0.2844771, 0.3339002, 0.3791426, 0.5001689, 0.6213788, 0.7426499", \
                        "0.008515204, 0.01689267, 0.02436031, 0.03115087, 0.04695706, 0.06045374, 0.07239004, 0.09933633, 0.1217323, 0.1412404, 0.1846547, 0.2203761, 0.2513716, 0.3202581, 0.377066, 0.4265282, 0.5475107, 0.668568, 0.7897581", \
                        "0.001118766, 0.01049779, 0.01886415, 0.02647688, 0.04420828, 0.05935773, 0.07276424, 0.1030431, 0.1282132, 0.1501329, 0.1988976, 0.2389912, 0.273742, 0.3508801, 0.414374, 0.4695696, 0.5950176, 0.7158888, 0.8369678", \
                        "-0.01833701, -0.006990809, 0.003150372, 0.01239043, 0.03395315, 0.05241083, 0.06876327, 0.1057486, 0.1365259, 0.1633423, 0.2229761, 0.2719567, 0.3143752, 0.408324, 0.4854391, 0.5523301, 0.7011624, 0.825439, 0.9461658", \
                        "-0.03991879, -0.02693038, -0.015297, -0.004679836, 0.02013887, 0.0414239, 0.06030584, 0.103065, 0.1386995, 0.169768, 0.2388872, 0.2956537, 0.3447755, 0.453478, 0.5425511, 0.6196965, 0.7909818, 0.9321545, 1.055886", \
                        "-0.06285917, -0.04844732, -0.03551416, -0.02369194, 0.003991956, 0.02777514, 0.0488961, 0.09679854, 0.1367663, 0.1716429, 0.2492833, 0.3130696, 0.3682623, 0.4903057, 0.5902036, 0.6766489, 0.8682525, 1.025868, 1.162924" \
                    );
                }
                cell_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.01722718, 0.01962941, 0.02197374, 0.02427209, 0.03024776, 0.03606421, 0.04178848, 0.05681951, 0.07166687, 0.08642796, 0.1256619, 0.1647835, 0.2038604, 0.3081193, 0.4123289, 0.5165184, 0.7947038, 1.072864, 1.351024", \
                        "0.01904861, 0.02138746, 0.02368823, 0.02595777, 0.03190167, 0.03772299, 0.04346148, 0.05854224, 0.07343574, 0.08823374, 0.1275301, 0.1666877, 0.2057878, 0.3100805, 0.4143072, 0.518507, 0.796707, 1.074874, 1.353038", \
                        "0.02097505, 0.02326455, 0.02552831, 0.02776994, 0.03367111, 0.03947763, 0.04521592, 0.06031595, 0.07523994, 0.09006411, 0.1294111, 0.1685996, 0.2077201, 0.3120443, 0.4162873, 0.520497, 0.7987108, 1.076885, 1.355053", \
                        "0.02295867, 0.02520739, 0.02743986, 0.02965707, 0.03551506, 0.04130012, 0.04702925, 0.06214108, 0.07707366, 0.0919161, 0.1313024, 0.1705182, 0.2096573, 0.3140099, 0.4182686, 0.5224879, 0.8007153, 1.078896, 1.357068", \
                        "0.02763754, 0.02982144, 0.03199473, 0.03416514, 0.03993465, 0.04566608, 0.05136434, 0.06645042, 0.08140205, 0.09625318, 0.1357009, 0.1749628, 0.2141381, 0.3185491, 0.4228401, 0.5270801, 0.8053376, 1.083533, 1.361714", \
                        "0.03146788, 0.03425331, 0.03666396, 0.03879517, 0.04449016, 0.05017212, 0.05583545, 0.07087566, 0.08581666, 0.1006833, 0.1401447, 0.1794398, 0.2186404, 0.3230996, 0.4274186, 0.5316768, 0.8099609, 1.088171, 1.366361", \
                        "0.0349596, 0.03806965, 0.0408421, 0.0433691, 0.04912173, 0.05475939, 0.06039099, 0.07538015, 0.0902982, 0.1051587, 0.1446449, 0.1839371, 0.2231586, 0.3276586, 0.4320012, 0.5362773, 0.8145876, 1.092811, 1.371008", \
                        "0.04211499, 0.04591164, 0.04928335, 0.05234505, 0.05947937, 0.06550712, 0.07107254, 0.08594724, 0.1008041, 0.1156311, 0.1551002, 0.1944277, 0.2336405, 0.3382001, 0.4425878, 0.5468963, 0.8252582, 1.103509, 1.381724", \
                        "0.0484063, 0.05282219, 0.05673632, 0.06028429, 0.06852234, 0.0755648, 0.08182336, 0.096669, 0.1114625, 0.1262482, 0.1656672, 0.2049875, 0.2442312, 0.3487835, 0.4532011, 0.5575317, 0.8359383, 1.114213, 1.392445", \
                        "0.05410229, 0.05908527, 0.06349867, 0.06749445, 0.0767551, 0.08464671, 0.09163812, 0.1074793, 0.1222131, 0.1369576, 0.1763142, 0.2156123, 0.2548535, 0.3593999, 0.4638323, 0.5681852, 0.8466271, 1.124924, 1.403167", \
                        "0.06572931, 0.07186667, 0.07730411, 0.08222465, 0.09360737, 0.1032724, 0.1118022, 0.1310776, 0.1471997, 0.1618591, 0.2010667, 0.2402887, 0.2794925, 0.3840654, 0.4884294, 0.5927937, 0.871289, 1.149626, 1.4279", \
                        "0.07600387, 0.08312946, 0.0894539, 0.09518313, 0.1084397, 0.1196857, 0.1295944, 0.1519107, 0.1704919, 0.1867663, 0.2259974, 0.2651339, 0.3042865, 0.4087989, 0.5132282, 0.6174963, 0.8960107, 1.174358, 1.45266", \
                        "0.08542054, 0.09340554, 0.1005122, 0.1069607, 0.1219011, 0.1345825, 0.1457517, 0.1708609, 0.1917029, 0.2098969, 0.2510422, 0.2900942, 0.3291845, 0.4336168, 0.5380194, 0.6423709, 0.9207586, 1.199131, 1.477432", \
                        "0.1051331, 0.1147504, 0.123363, 0.1312125, 0.1494903, 0.165066, 0.178797, 0.2096536, 0.2351899, 0.2573906, 0.3068609, 0.3478946, 0.3868578, 0.4910679, 0.5953624, 0.6996608, 0.9779871, 1.256288, 1.53458", \
                        "0.1231568, 0.1340843, 0.1439175, 0.1529135, 0.1739722, 0.1920041, 0.2079465, 0.2438316, 0.2735263, 0.2993097, 0.3565463, 0.4036895, 0.4447626, 0.5487557, 0.6529117, 0.7571345, 1.03542, 1.313637, 1.591828", \
                        "0.1401399, 0.1521747, 0.1630399, 0.1730106, 0.196455, 0.2166248, 0.2345138, 0.2748876, 0.3083459, 0.3373863, 0.4017558, 0.4545902, 0.5004662, 0.6065992, 0.7106146, 0.8147408, 1.092957, 1.371092, 1.649326", \
                        "0.1768607, 0.1909693, 0.2037711, 0.2155728, 0.2435195, 0.2677759, 0.2894253, 0.3386462, 0.3796568, 0.415326, 0.4943495, 0.5589969, 0.6148777, 0.7388469, 0.8440315, 0.947928, 1.225776, 1.50385, 1.781864", \
                        "0.2114893, 0.2272647, 0.2416223, 0.2548958, 0.2864668, 0.3140273, 0.3387467, 0.3953157, 0.4427373, 0.4841108, 0.5759589, 0.6510825, 0.7159171, 0.8591276, 0.9767779, 1.081495, 1.358924, 1.636733, 1.914684", \
                        "0.2448048, 0.2619922, 0.2776725, 0.292193, 0.3268398, 0.357203, 0.3845335, 0.4474072, 0.5004094, 0.5468085, 0.6501268, 0.734742, 0.8077351, 0.9686391, 1.100279, 1.214524, 1.492335, 1.769899, 2.047643" \
                    );
                }
                fall_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.004486118, 0.005642773, 0.006818438, 0.007994406, 0.01113484, 0.01427542, 0.01741551, 0.02580168, 0.03418868, 0.0425744, 0.06496518, 0.08735687, 0.1097483, 0.1695401, 0.2293324, 0.2891244, 0.4487904, 0.6084534, 0.7681206", \
                        "0.005125255, 0.006064958, 0.007074075, 0.008131034, 0.01113499, 0.01427563, 0.0174158, 0.02580222, 0.03418834, 0.04257461, 0.06496781, 0.08735705, 0.1097496, 0.1695398, 0.2293334, 0.2891254, 0.4487907, 0.6084536, 0.7681208", \
                        "0.006077505, 0.006863871, 0.007748585, 0.008698415, 0.01143742, 0.01435768, 0.01741595, 0.02580268, 0.03418842, 0.04257374, 0.06497331, 0.08736107, 0.1097504, 0.1695429, 0.2293338, 0.2891259, 0.4487915, 0.6084537, 0.7681212", \
                        "0.006873058, 0.007872616, 0.008645745, 0.009492799, 0.01200962, 0.01475525, 0.01764022, 0.02580246, 0.03418858, 0.04257317, 0.06496755, 0.08735953, 0.1097527, 0.1695449, 0.2293356, 0.2891253, 0.4487924, 0.6084538, 0.7681216", \
                        "0.008515465, 0.009680697, 0.01073591, 0.01171228, 0.01393944, 0.01630438, 0.01887254, 0.02631665, 0.03427235, 0.04257493, 0.06496536, 0.08736094, 0.1097553, 0.1695467, 0.2293391, 0.2891302, 0.4487936, 0.6084553, 0.7681217", \
                        "0.01005678, 0.01137111, 0.01255494, 0.01364608, 0.01624787, 0.0184547, 0.02072752, 0.02754574, 0.03500824, 0.04286427, 0.0649677, 0.08736131, 0.109754, 0.1695572, 0.2293431, 0.2891356, 0.4487952, 0.6084588, 0.7681232", \
                        "0.01151284, 0.01296647, 0.01427071, 0.01546793, 0.01830929, 0.02080721, 0.02300462, 0.0292357, 0.03623906, 0.04370918, 0.0650162, 0.08736087, 0.109753, 0.1695454, 0.2293394, 0.2891425, 0.4487976, 0.6084595, 0.7681274", \
                        "0.01461511, 0.01636449, 0.01792137, 0.01934262, 0.02268578, 0.02560024, 0.02823137, 0.03432337, 0.04035773, 0.04700915, 0.06656383, 0.08767721, 0.1097549, 0.1695508, 0.2293437, 0.2891616, 0.4488029, 0.6084704, 0.7681287", \
                        "0.01744984, 0.01947059, 0.02125956, 0.02288413, 0.02668336, 0.02997061, 0.03292491, 0.03979008, 0.04567447, 0.0515908, 0.06956389, 0.08942025, 0.1104251, 0.1695505, 0.2293484, 0.2891441, 0.4488257, 0.608482, 0.7681439", \
                        "0.02009112, 0.02236145, 0.02436564, 0.0261789, 0.0304016, 0.03403636, 0.03728974, 0.04480923, 0.05127349, 0.05703926, 0.07355684, 0.09225807, 0.1122783, 0.1695804, 0.2293471, 0.2891452, 0.4488481, 0.6084994, 0.768144", \
                        "0.0256698, 0.02845609, 0.03090525, 0.03311322, 0.03822017, 0.0425813, 0.04645714, 0.05534314, 0.06291435, 0.06966542, 0.08532145, 0.1016176, 0.1195967, 0.1725196, 0.2296569, 0.2891452, 0.4488058, 0.6085031, 0.7681763", \
                        "0.03076903, 0.03400652, 0.03684734, 0.0394062, 0.04530257, 0.05031536, 0.05475413, 0.0648659, 0.07343072, 0.08102456, 0.09846681, 0.1136264, 0.1297997, 0.1787814, 0.2328023, 0.2898418, 0.4488144, 0.6084942, 0.7682427", \
                        "0.03554432, 0.03918611, 0.04238084, 0.04525502, 0.05187322, 0.05748091, 0.06243542, 0.07367589, 0.08314824, 0.09152304, 0.1106608, 0.1269664, 0.1419528, 0.187341, 0.2384875, 0.2930918, 0.4488224, 0.6084729, 0.7681757", \
                        "0.04573302, 0.05018212, 0.05408771, 0.05760318, 0.06568613, 0.07251844, 0.07853578, 0.09211653, 0.1034753, 0.1134627, 0.1361145, 0.1552405, 0.1722276, 0.2129743, 0.2581767, 0.3077667, 0.4527374, 0.6085003, 0.7681547", \
                        "0.05516119, 0.06029724, 0.0648165, 0.06888472, 0.07824781, 0.08615445, 0.09310954, 0.1087644, 0.1218072, 0.1332324, 0.1590035, 0.1806498, 0.1997667, 0.2435498, 0.2840928, 0.3292024, 0.4645126, 0.6125848, 0.768315", \
                        "0.06407136, 0.0698179, 0.07488144, 0.07944839, 0.08995339, 0.09883396, 0.1066369, 0.1241791, 0.1387538, 0.1515019, 0.1801287, 0.2040656, 0.225164, 0.2731951, 0.3141003, 0.3552636, 0.4817334, 0.6227657, 0.7725093", \
                        "0.08329825, 0.09024805, 0.09639361, 0.1019501, 0.1147691, 0.1256132, 0.135144, 0.1565433, 0.1742709, 0.1897251, 0.2242538, 0.2529369, 0.2780592, 0.3348595, 0.3827714, 0.4252968, 0.5355256, 0.6619981, 0.7994179", \
                        "0.1013254, 0.1092705, 0.1163368, 0.1227388, 0.1375477, 0.1501005, 0.1611394, 0.1859239, 0.2064265, 0.2242759, 0.2640364, 0.2969236, 0.3256436, 0.3902015, 0.44437, 0.4922265, 0.6024067, 0.7161295, 0.8425838", \
                        "0.1185796, 0.1273727, 0.1352314, 0.1423752, 0.1589494, 0.1730288, 0.1854266, 0.2132612, 0.2362906, 0.2563115, 0.3008304, 0.3375599, 0.3695492, 0.441234, 0.5010872, 0.553756, 0.673909, 0.7804409, 0.8969479" \
                    );
                }
                receiver_capacitance1_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.001531617, 0.001538749, 0.001544948, 0.001550364, 0.00156238, 0.001569582, 0.001576786, 0.001589506, 0.001597075, 0.001602049, 0.001609542, 0.00161341, 0.001615764, 0.00161908, 0.001620697, 0.001621654, 0.001622971, 0.001623601, 0.00162397", \
                        "0.001557136, 0.001561942, 0.001566095, 0.001569755, 0.001577787, 0.001584038, 0.001588423, 0.001596708, 0.00160307, 0.001607407, 0.001614177, 0.001617782, 0.001620014, 0.001623204, 0.00162478, 0.001625719, 0.001627018, 0.001627642, 0.001628009", \
                        "0.001572811, 0.001576461, 0.001579572, 0.001582285, 0.001588197, 0.001592899, 0.001596367, 0.001601626, 0.001607007, 0.001610795, 0.001616911, 0.001620266, 0.001622377, 0.00162544, 0.001626971, 0.00162789, 0.001629168, 0.001629785, 0.001630149", \
                        "0.00158351, 0.001586458, 0.001588951, 0.001591113, 0.001595754, 0.001599444, 0.001602269, 0.001608125, 0.001609963, 0.001613287, 0.001618819, 0.001621942, 0.001623938, 0.001626876, 0.001628365, 0.001629264, 0.001630521, 0.001631131, 0.001631492", \
                        "0.00159898, 0.00160094, 0.001602629, 0.001604097, 0.00160722, 0.001609618, 0.001611579, 0.001615331, 0.001617447, 0.001617372, 0.001623377, 0.001624453, 0.001626208, 0.001628877, 0.001630269, 0.001631122, 0.001636098, 0.001632924, 0.001633277", \
                        "0.001608301, 0.001609688, 0.001610904, 0.001611972, 0.001614277, 0.001616049, 0.001617432, 0.001620099, 0.001621726, 0.0016233, 0.001623814, 0.001626078, 0.001627625, 0.001630051, 0.001631351, 0.00163216, 0.001633322, 0.001633898, 0.001634243", \
                        "0.001614659, 0.001615666, 0.001616564, 0.001617366, 0.001619133, 0.0016205, 0.001621582, 0.001623578, 0.001624864, 0.001625741, 0.001627467, 0.001627269, 0.001628635, 0.001636266, 0.001632056, 0.001632822, 0.001633938, 0.001634498, 0.001634835", \
                        "0.001623912, 0.00162458, 0.001624829, 0.001625255, 0.001626247, 0.001627052, 0.00162772, 0.001628996, 0.001629764, 0.001630552, 0.001631377, 0.001631635, 0.001630214, 0.001632327, 0.001633031, 0.001633707, 0.001634721, 0.001635244, 0.001635563", \
                        "0.001629504, 0.001629691, 0.001629891, 0.001630092, 0.001630618, 0.001631093, 0.0016315, 0.001632339, 0.001632886, 0.001633199, 0.001633702, 0.001633754, 0.001634409, 0.001632721, 0.001633607, 0.001634203, 0.001635125, 0.001636639, 0.001635913", \
                        "0.001633322, 0.001633335, 0.001633379, 0.001633443, 0.001633662, 0.001633906, 0.001634141, 0.001634643, 0.001634989, 0.001635215, 0.00163573, 0.001635847, 0.001639337, 0.001633257, 0.001634014, 0.001634539, 0.001635375, 0.001635828, 0.001636112", \
                        "0.001638853, 0.001638655, 0.001638507, 0.001638396, 0.001638215, 0.001638137, 0.001638108, 0.001638163, 0.00163824, 0.00163831, 0.00163951, 0.001638307, 0.001638269, 0.001637286, 0.001634673, 0.001635062, 0.001635725, 0.001636107, 0.001636355", \
                        "0.001642181, 0.001641888, 0.001641649, 0.001641451, 0.001641067, 0.001640813, 0.00164064, 0.001640384, 0.001640282, 0.001640217, 0.001640118, 0.001639986, 0.00163985, 0.001639028, 0.001638859, 0.001635295, 0.001635956, 0.001636275, 0.001636489", \
                        "0.00164444, 0.001644099, 0.001643813, 0.00164357, 0.001643068, 0.001642713, 0.001642446, 0.001641994, 0.001641741, 0.001641591, 0.001641293, 0.001641055, 0.001640856, 0.001640348, 0.001639576, 0.001639295, 0.001636141, 0.001636405, 0.001636588", \
                        "0.001647967, 0.001647583, 0.001647231, 0.001646921, 0.001646244, 0.001645716, 0.001645298, 0.001644518, 0.001644068, 0.001643749, 0.001643217, 0.001642879, 0.00164261, 0.001642117, 0.00164156, 0.001641186, 0.001637784, 0.001636647, 0.001636769", \
                        "0.001650291, 0.001649881, 0.001649519, 0.001649214, 0.001648466, 0.001648104, 0.001647546, 0.001646443, 0.001645788, 0.001645316, 0.001644493, 0.001644063, 0.001643738, 0.001643101, 0.001642723, 0.00164211, 0.001639368, 0.001638213, 0.001636989", \
                        "0.001651887, 0.001651489, 0.001651135, 0.001650799, 0.001650051, 0.001649445, 0.001648934, 0.001647902, 0.001647166, 0.001646735, 0.001645631, 0.001645064, 0.001644631, 0.001643898, 0.001643486, 0.001642936, 0.001641857, 0.001639201, 0.00163844", \
                        "0.001654157, 0.001653827, 0.001653467, 0.00165316, 0.001652442, 0.001651834, 0.001651317, 0.001650218, 0.0016494, 0.001648755, 0.001647564, 0.0016468, 0.001646273, 0.00164533, 0.00164475, 0.001644285, 0.001643434, 0.001642474, 0.001640724", \
                        "0.00165548, 0.001655156, 0.001654859, 0.001654578, 0.001653911, 0.001653338, 0.001652834, 0.001651741, 0.0016509, 0.001650238, 0.001648939, 0.001648073, 0.00164745, 0.001646393, 0.0016457, 0.001645235, 0.00164434, 0.001642336, 0.001643498", \
                        "0.00165635, 0.00165606, 0.00165579, 0.001655535, 0.001654919, 0.001654382, 0.001653901, 0.001652844, 0.001652008, 0.001651334, 0.00165, 0.001649072, 0.001648401, 0.001647216, 0.001646492, 0.001645943, 0.001644944, 0.001644238, 0.001643888" \
                    );
                }
                receiver_capacitance1_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.001580788, 0.001618511, 0.001650283, 0.001677065, 0.001729903, 0.00176504, 0.001789495, 0.001827544, 0.001846177, 0.001858654, 0.001875941, 0.001884156, 0.001888924, 0.001895344, 0.00189835, 0.001900091, 0.001902439, 0.001903542, 0.001904184", \
                        "0.001637179, 0.001663988, 0.001687726, 0.001708467, 0.001751565, 0.001781637, 0.001803246, 0.001838671, 0.001856406, 0.001867339, 0.001882417, 0.001890349, 0.00189497, 0.001901208, 0.001904134, 0.00190583, 0.001908117, 0.001909193, 0.001909819", \
                        "0.00168129, 0.001700589, 0.001718443, 0.001734584, 0.001769614, 0.001795183, 0.001814114, 0.001845684, 0.001862825, 0.001873744, 0.001886133, 0.001893751, 0.001898211, 0.001904257, 0.001907102, 0.001908754, 0.001910984, 0.001912035, 0.001912645", \
                        "0.001716909, 0.001730852, 0.001744307, 0.001756869, 0.001785288, 0.00180694, 0.001823427, 0.001851739, 0.001867768, 0.001877454, 0.001891555, 0.001895999, 0.001900294, 0.001906146, 0.001908911, 0.001910519, 0.001912695, 0.001913721, 0.001914318", \
                        "0.00177824, 0.001784393, 0.00179112, 0.001797969, 0.001815159, 0.001829653, 0.001841438, 0.001863166, 0.0018763, 0.001884688, 0.001896859, 0.001902128, 0.001903288, 0.001908694, 0.001911277, 0.001912788, 0.001919239, 0.001915813, 0.00191638", \
                        "0.001822051, 0.001823476, 0.001826088, 0.001829304, 0.001838897, 0.001848162, 0.001856302, 0.001872561, 0.001883084, 0.001890245, 0.001900702, 0.001905846, 0.001908887, 0.001910246, 0.001912651, 0.001914066, 0.001916001, 0.001916921, 0.001917459", \
                        "0.001855339, 0.001853653, 0.001853453, 0.001854169, 0.001858362, 0.001863691, 0.001868983, 0.001880708, 0.00188897, 0.001894828, 0.001903903, 0.001908707, 0.001911384, 0.001914132, 0.001913647, 0.001914969, 0.001916788, 0.001917658, 0.001918167", \
                        "0.001909762, 0.001903256, 0.001898941, 0.001896049, 0.001892344, 0.001891688, 0.001892392, 0.001896378, 0.001900385, 0.001903743, 0.001909742, 0.001913146, 0.001915138, 0.001917656, 0.001918042, 0.001916478, 0.001918037, 0.001918792, 0.001919238", \
                        "0.001944055, 0.001935618, 0.001929398, 0.001924611, 0.001916494, 0.001912317, 0.001910184, 0.001908868, 0.001909795, 0.001911199, 0.001914528, 0.001916809, 0.001918196, 0.001920046, 0.001920743, 0.001920248, 0.001918921, 0.001920719, 0.001919948", \
                        "0.001969878, 0.00196013, 0.001952401, 0.001946236, 0.001934401, 0.001928024, 0.001924111, 0.001919278, 0.001917802, 0.001917634, 0.001918703, 0.001919968, 0.001920868, 0.001922244, 0.001922369, 0.001922164, 0.001919615, 0.001920149, 0.00192047", \
                        "0.002009773, 0.001998551, 0.00199001, 0.001982998, 0.001968697, 0.001958604, 0.001951282, 0.001939268, 0.001932973, 0.001929826, 0.001926902, 0.001926104, 0.001925822, 0.00192567, 0.001925716, 0.001925385, 0.001924309, 0.001921126, 0.001921308", \
                        "0.002038284, 0.002023652, 0.002013438, 0.002005674, 0.00199085, 0.001980271, 0.001971995, 0.00195708, 0.001948254, 0.001942735, 0.001935072, 0.001931796, 0.001930212, 0.001928745, 0.001927963, 0.001927508, 0.001926322, 0.001924874, 0.001921979", \
                        "0.002063579, 0.002045046, 0.002032351, 0.002022977, 0.00200634, 0.001995292, 0.001986916, 0.001971022, 0.001960711, 0.001953621, 0.001943266, 0.001938248, 0.001935389, 0.001931992, 0.001930416, 0.00192957, 0.001927997, 0.001926646, 0.001925856", \
                        "0.002115003, 0.002088464, 0.002070203, 0.002056809, 0.002033676, 0.00201968, 0.002009977, 0.001993071, 0.001981817, 0.001973468, 0.001959136, 0.001951146, 0.00194617, 0.001939472, 0.001936225, 0.001934359, 0.001931566, 0.001929948, 0.001928847", \
                        "0.002159383, 0.002126529, 0.00210358, 0.002086599, 0.002057158, 0.002039479, 0.002027515, 0.002008, 0.001996121, 0.001987364, 0.001971566, 0.001961924, 0.001955455, 0.001946021, 0.001941313, 0.001938576, 0.001934621, 0.001932512, 0.001931182", \
                        "0.002198203, 0.002160526, 0.002133743, 0.002113709, 0.002078627, 0.00205744, 0.002043111, 0.002020262, 0.002007126, 0.001997941, 0.001981549, 0.001970961, 0.001963604, 0.001951975, 0.001946109, 0.001942507, 0.001937418, 0.001934854, 0.001933195", \
                        "0.002271033, 0.002226747, 0.002193835, 0.002168517, 0.002122898, 0.002094691, 0.00207544, 0.002045019, 0.002027691, 0.002016514, 0.001998302, 0.001986885, 0.001978498, 0.001964127, 0.001955949, 0.001950782, 0.001943256, 0.001939449, 0.001937101", \
                        "0.002326275, 0.002279671, 0.002243522, 0.002214902, 0.002161682, 0.002127855, 0.00210444, 0.002066713, 0.002045653, 0.002031993, 0.002010796, 0.001998512, 0.001989777, 0.00197421, 0.001964526, 0.001958157, 0.001948553, 0.001943611, 0.001940613", \
                        "0.002368727, 0.002322467, 0.002285033, 0.002254558, 0.00219611, 0.002157862, 0.002130956, 0.002087011, 0.002062248, 0.002046179, 0.002021583, 0.00200798, 0.001998668, 0.001982356, 0.001971976, 0.001964769, 0.001953507, 0.001947544, 0.00194387" \
                    );
                }
                receiver_capacitance2_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.001802274, 0.001796016, 0.001791618, 0.001788265, 0.001781465, 0.001776477, 0.00177332, 0.001768014, 0.001764991, 0.001763059, 0.001760231, 0.001758812, 0.001757963, 0.001756784, 0.001756218, 0.001755884, 0.001755427, 0.001755208, 0.00175508", \
                        "0.001844557, 0.00182934, 0.001819115, 0.001811679, 0.001798814, 0.001790848, 0.001785787, 0.001776271, 0.001771483, 0.001768437, 0.001763969, 0.001761715, 0.001760359, 0.00175847, 0.001757557, 0.001757018, 0.00175628, 0.001755928, 0.001755722", \
                        "0.001887985, 0.001863459, 0.001847257, 0.001835685, 0.001816252, 0.001804717, 0.00179722, 0.001784324, 0.001777753, 0.001773591, 0.001767492, 0.001764411, 0.001762553, 0.00175996, 0.001758703, 0.001757962, 0.001756946, 0.001756461, 0.001756177", \
                        "0.001932229, 0.001898553, 0.00187626, 0.001860376, 0.001833977, 0.00181866, 0.001808689, 0.001792762, 0.001783942, 0.001778649, 0.001770907, 0.001766998, 0.00176464, 0.001761343, 0.001759745, 0.001758802, 0.00175751, 0.001756894, 0.001756532", \
                        "0.002031124, 0.001978918, 0.001943603, 0.001918197, 0.001875802, 0.00185148, 0.001835607, 0.001811533, 0.00179913, 0.001790207, 0.001780691, 0.001772902, 0.001769402, 0.001764495, 0.001762106, 0.001760693, 0.001759973, 0.001757819, 0.001757274", \
                        "0.002122521, 0.002055028, 0.00200879, 0.001974976, 0.001917712, 0.00188459, 0.001863012, 0.001830376, 0.001813426, 0.001802484, 0.001786436, 0.00177873, 0.001774082, 0.001767569, 0.001764398, 0.00176252, 0.001759935, 0.001758696, 0.001757968", \
                        "0.002215495, 0.002128192, 0.002070647, 0.002029478, 0.00195885, 0.001917443, 0.00189029, 0.001849191, 0.00182773, 0.001814514, 0.001794994, 0.001784537, 0.001778747, 0.001771645, 0.001766687, 0.001764348, 0.001761125, 0.00175958, 0.001758672", \
                        "0.002365054, 0.002297684, 0.002222059, 0.002154527, 0.002049121, 0.00199077, 0.001951871, 0.001892049, 0.001860549, 0.001840812, 0.001812799, 0.001798816, 0.00178954, 0.001777721, 0.001771979, 0.001768576, 0.001763888, 0.001761639, 0.001760318", \
                        "0.00242246, 0.002391344, 0.002344768, 0.002287529, 0.002141106, 0.002060295, 0.002010844, 0.001934055, 0.00189298, 0.001867495, 0.001830717, 0.001812439, 0.001800882, 0.001784826, 0.00177729, 0.001772828, 0.001766679, 0.001763832, 0.001761996", \
                        "0.002441791, 0.002429585, 0.002407025, 0.002373283, 0.002247618, 0.002133495, 0.002067637, 0.001974879, 0.001924928, 0.001893638, 0.001848111, 0.001825345, 0.001811199, 0.001791918, 0.001782599, 0.001777081, 0.001769476, 0.001765827, 0.001763683", \
                        "0.002451899, 0.002450873, 0.002447874, 0.00244147, 0.002398844, 0.002318563, 0.002223455, 0.002064607, 0.001995584, 0.001952091, 0.001888051, 0.001855752, 0.00183608, 0.001809032, 0.00179473, 0.001786787, 0.001775835, 0.001770579, 0.00176749", \
                        "0.002454055, 0.002454165, 0.002453968, 0.002453103, 0.002442854, 0.002411742, 0.002356085, 0.002167522, 0.002063112, 0.002008028, 0.001927031, 0.001885467, 0.00186017, 0.001824842, 0.001806957, 0.001796896, 0.001782145, 0.001775289, 0.001771259", \
                        "0.002454994, 0.002455257, 0.002455437, 0.002455478, 0.002453536, 0.002443691, 0.002419362, 0.002282433, 0.00213839, 0.002062218, 0.001964839, 0.001914703, 0.001883991, 0.001840435, 0.001819268, 0.001806234, 0.0017884, 0.001779954, 0.001774987", \
                        "0.002455547, 0.002455888, 0.002456197, 0.002456466, 0.002456984, 0.002456846, 0.002454649, 0.002420696, 0.002330686, 0.002216758, 0.002047932, 0.001979354, 0.001937034, 0.001876133, 0.001845986, 0.001827827, 0.00180286, 0.001790584, 0.001783471", \
                        "0.002455383, 0.00245576, 0.002456092, 0.002456386, 0.002457042, 0.002457536, 0.002457735, 0.002452053, 0.002421269, 0.002355497, 0.002139411, 0.002040981, 0.001987892, 0.001911089, 0.001872386, 0.001849363, 0.001816934, 0.001801182, 0.001791908", \
                        "0.002455128, 0.002455499, 0.002455828, 0.00245614, 0.002456831, 0.002457384, 0.002457828, 0.002457636, 0.002449262, 0.002421589, 0.002252896, 0.002104979, 0.002036818, 0.00194499, 0.00189836, 0.001870341, 0.001830982, 0.001811854, 0.001800234", \
                        "0.002454588, 0.002454928, 0.00245524, 0.002455529, 0.002456205, 0.002456776, 0.002457259, 0.002458261, 0.002458611, 0.002456548, 0.002410994, 0.002292673, 0.002166156, 0.002019515, 0.001956141, 0.001917418, 0.001862254, 0.001835426, 0.001819422", \
                        "0.002454187, 0.002454493, 0.002454776, 0.002455042, 0.002455674, 0.002456218, 0.002456694, 0.002457722, 0.002458493, 0.002458901, 0.002450813, 0.002404576, 0.002314042, 0.002093885, 0.002011172, 0.001962619, 0.001892973, 0.001858466, 0.001837875", \
                        "0.002453891, 0.002454166, 0.002454423, 0.002454666, 0.002455252, 0.002455763, 0.00245622, 0.002457222, 0.002458011, 0.002458628, 0.002458204, 0.00244413, 0.002400315, 0.00218963, 0.002064939, 0.002006243, 0.001923026, 0.00188133, 0.001856431" \
                    );
                }
                receiver_capacitance2_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.001998768, 0.001930994, 0.001881221, 0.001842855, 0.001773258, 0.00173026, 0.001701358, 0.001657338, 0.001633507, 0.001619984, 0.001601455, 0.001592729, 0.001587687, 0.001580927, 0.001577769, 0.001575944, 0.001573487, 0.001572333, 0.001571663", \
                        "0.002093036, 0.002006915, 0.001945272, 0.001898512, 0.001814785, 0.001763314, 0.00172863, 0.001675116, 0.001647752, 0.001631106, 0.001606422, 0.00159534, 0.001588888, 0.00158017, 0.001576071, 0.001573691, 0.001570473, 0.001568957, 0.001568074", \
                        "0.002195215, 0.002082814, 0.002009132, 0.001954186, 0.001856697, 0.00179708, 0.001756872, 0.001694641, 0.001662135, 0.001641863, 0.00161343, 0.001600049, 0.001592214, 0.001581567, 0.001576538, 0.001573608, 0.001569633, 0.001567754, 0.001566658", \
                        "0.002283029, 0.002172895, 0.002075579, 0.002009577, 0.001898411, 0.00183088, 0.001785332, 0.001714624, 0.001677208, 0.001654539, 0.001621727, 0.001605573, 0.001596372, 0.001583815, 0.001577862, 0.001574386, 0.001569662, 0.001567424, 0.001566118", \
                        "0.002307924, 0.002280088, 0.002230155, 0.002162775, 0.001996112, 0.001907955, 0.001850509, 0.001760953, 0.001713078, 0.001683525, 0.001641209, 0.00162075, 0.001607377, 0.001590451, 0.001582362, 0.001577626, 0.001572116, 0.0015681, 0.001566308", \
                        "0.002275567, 0.002271028, 0.002259041, 0.002235865, 0.002118877, 0.001991273, 0.001915048, 0.001806885, 0.001749004, 0.00171283, 0.001661012, 0.001635201, 0.001619551, 0.0015978, 0.001587606, 0.001581618, 0.001573438, 0.001569546, 0.001567267", \
                        "0.002245525, 0.002246777, 0.002245276, 0.002239697, 0.002190971, 0.00209298, 0.001990212, 0.001852172, 0.001784531, 0.001742132, 0.001680788, 0.001649951, 0.001631422, 0.001605874, 0.001593157, 0.001585921, 0.001576018, 0.0015713, 0.001568537", \
                        "0.002194771, 0.002201225, 0.002205464, 0.002208181, 0.002208443, 0.0021917, 0.00214897, 0.001969022, 0.00186507, 0.001808422, 0.001726165, 0.001684531, 0.001659448, 0.001624167, 0.001607221, 0.001596267, 0.001582427, 0.001575814, 0.001571938", \
                        "0.002162397, 0.002170794, 0.002176978, 0.002181726, 0.002189555, 0.002191537, 0.002184769, 0.002096701, 0.001959081, 0.001874207, 0.001770767, 0.001718647, 0.001687087, 0.001642546, 0.001620577, 0.001608056, 0.00158915, 0.001580832, 0.001575674", \
                        "0.002137773, 0.002147488, 0.002155188, 0.002161324, 0.002173078, 0.002179161, 0.002181488, 0.002155004, 0.00206332, 0.001953539, 0.00181459, 0.00175227, 0.001714347, 0.001660556, 0.001634415, 0.001618859, 0.001596057, 0.001585696, 0.001579611", \
                        "0.002099404, 0.002110601, 0.002119118, 0.00212611, 0.00214036, 0.002150404, 0.002157662, 0.002167733, 0.002158281, 0.002115728, 0.00192469, 0.001828102, 0.001776083, 0.001702198, 0.00166546, 0.001643618, 0.001613274, 0.0015976, 0.001588997", \
                        "0.002071714, 0.002086324, 0.002096518, 0.002104264, 0.002119046, 0.002129586, 0.002137826, 0.002152565, 0.002159497, 0.002155121, 0.002053602, 0.001910607, 0.001836381, 0.00174272, 0.00169639, 0.00166847, 0.001629606, 0.001611046, 0.001598524", \
                        "0.002046928, 0.002065443, 0.00207812, 0.002087477, 0.002104122, 0.00211509, 0.002123435, 0.002139251, 0.002149308, 0.002154593, 0.002122611, 0.002011259, 0.001901706, 0.001781902, 0.001726329, 0.001692715, 0.001645694, 0.001622948, 0.001609067", \
                        "0.001996163, 0.002022685, 0.002040931, 0.002054311, 0.002077411, 0.002091379, 0.002101056, 0.002117903, 0.002129105, 0.002137382, 0.002148552, 0.002130909, 0.002069679, 0.001872783, 0.001792757, 0.001746659, 0.001681727, 0.001649873, 0.001630815", \
                        "0.00195214, 0.001984978, 0.002007912, 0.002024881, 0.002054293, 0.002071946, 0.002083887, 0.00210335, 0.002115184, 0.002123901, 0.002139423, 0.002145305, 0.002133597, 0.001991163, 0.001859776, 0.001799206, 0.001716997, 0.001676487, 0.001652201", \
                        "0.001913544, 0.001951206, 0.001977976, 0.001997998, 0.002033054, 0.002054217, 0.002068525, 0.002091327, 0.002104422, 0.002113571, 0.00212987, 0.002139921, 0.002143271, 0.002082139, 0.001944042, 0.001852276, 0.001751545, 0.001702605, 0.001673288", \
                        "0.001841, 0.001885274, 0.001918174, 0.001943481, 0.001989076, 0.002017262, 0.002036496, 0.002067114, 0.002084169, 0.002095315, 0.002113458, 0.002124813, 0.002133061, 0.002139577, 0.002099019, 0.002008674, 0.001829556, 0.001761527, 0.001720982", \
                        "0.001785912, 0.001832502, 0.001868641, 0.001897252, 0.001950449, 0.001984257, 0.002007656, 0.002045346, 0.002066375, 0.002080008, 0.002101144, 0.002113376, 0.002122064, 0.002136934, 0.002136858, 0.002106651, 0.001921665, 0.001819025, 0.001767336", \
                        "0.001743556, 0.001789804, 0.001827228, 0.001857695, 0.001916122, 0.001954353, 0.001981244, 0.002025154, 0.002049888, 0.002065932, 0.002090473, 0.002104029, 0.0021133, 0.002129469, 0.002138155, 0.002134925, 0.002024606, 0.001881279, 0.001812859" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.01128848, 0.01421446, 0.01713914, 0.02006273, 0.02786799, 0.03567204, 0.04347232, 0.06429695, 0.08511958, 0.1059411, 0.1615404, 0.217138, 0.2727357, 0.4211982, 0.5696611, 0.7181225, 1.114566, 1.511001, 1.907447", \
                        "0.01128845, 0.01421451, 0.01713944, 0.02006286, 0.02786747, 0.03567008, 0.04347088, 0.06429554, 0.08512113, 0.105943, 0.1615417, 0.2171388, 0.2727364, 0.4211986, 0.5696614, 0.7181229, 1.114566, 1.511001, 1.907447", \
                        "0.01128937, 0.01421378, 0.01713905, 0.02006336, 0.02786753, 0.03566928, 0.04347129, 0.0643019, 0.08512288, 0.1059436, 0.1615414, 0.2171399, 0.2727372, 0.4211987, 0.5696617, 0.7181229, 1.114566, 1.511001, 1.907447", \
                        "0.01161257, 0.01422984, 0.01713935, 0.02006346, 0.02786742, 0.03566916, 0.04347049, 0.06429821, 0.08512475, 0.1059471, 0.1615444, 0.2171393, 0.2727376, 0.4211996, 0.5696622, 0.7181231, 1.114566, 1.511001, 1.907447", \
                        "0.01328759, 0.01554846, 0.01798902, 0.02055359, 0.02787054, 0.03567014, 0.04347139, 0.06429692, 0.08512277, 0.1059504, 0.1615455, 0.2171447, 0.2727372, 0.4212006, 0.5696635, 0.7181249, 1.114567, 1.511002, 1.907447", \
                        "0.01545646, 0.01739469, 0.01956598, 0.02189629, 0.02863179, 0.03584536, 0.04347063, 0.06429744, 0.08512228, 0.1059439, 0.1615472, 0.2171502, 0.2727426, 0.4212042, 0.5696632, 0.7181249, 1.114567, 1.511003, 1.907447", \
                        "0.01789788, 0.01959641, 0.02151361, 0.02362578, 0.02987709, 0.03669748, 0.04388278, 0.06429829, 0.08511982, 0.1059425, 0.1615482, 0.2171528, 0.2727504, 0.4212075, 0.5696685, 0.7181238, 1.114568, 1.511004, 1.907448", \
                        "0.02168946, 0.02432285, 0.02672155, 0.02859363, 0.03383174, 0.03982889, 0.04631184, 0.06507046, 0.08512313, 0.1059427, 0.1615488, 0.2171498, 0.272766, 0.4212082, 0.5696754, 0.7181322, 1.114571, 1.511004, 1.907448", \
                        "0.02530447, 0.02823143, 0.0308721, 0.03331018, 0.03878181, 0.04405467, 0.04990434, 0.06729227, 0.08623878, 0.106143, 0.1615463, 0.2171445, 0.2727461, 0.4212271, 0.5696663, 0.7181416, 1.114576, 1.511006, 1.907455", \
                        "0.02871429, 0.03193789, 0.03482169, 0.03747028, 0.043776, 0.04899424, 0.05428242, 0.07041158, 0.08835475, 0.1074111, 0.1615428, 0.2171477, 0.2727409, 0.4212076, 0.5696975, 0.7181412, 1.11457, 1.511009, 1.907455", \
                        "0.0358553, 0.0397633, 0.04321753, 0.04635122, 0.05369048, 0.06008305, 0.06589142, 0.0798947, 0.09575277, 0.1130283, 0.1633227, 0.2171788, 0.2727505, 0.4212142, 0.5697243, 0.7181813, 1.114588, 1.511018, 1.90747", \
                        "0.04218427, 0.04675492, 0.05077151, 0.05438842, 0.06275926, 0.06995643, 0.07641066, 0.0913924, 0.1055079, 0.1212101, 0.1680869, 0.2192567, 0.2729846, 0.4212208, 0.5696879, 0.7181633, 1.114635, 1.511047, 1.907469", \
                        "0.04790504, 0.05310023, 0.05765646, 0.06174273, 0.07114467, 0.07913283, 0.0862331, 0.1026669, 0.1167634, 0.131122, 0.1748798, 0.2235531, 0.2751952, 0.4212214, 0.569685, 0.7181595, 1.11467, 1.51107, 1.907466", \
                        "0.05950449, 0.06597359, 0.07166115, 0.07676354, 0.08842435, 0.09821122, 0.1067897, 0.1262368, 0.1427452, 0.1575767, 0.1957254, 0.2392446, 0.2865144, 0.4235641, 0.5696954, 0.718163, 1.114603, 1.511068, 1.907539", \
                        "0.06969721, 0.0772132, 0.08386829, 0.08987295, 0.1036072, 0.1150904, 0.1251148, 0.1475138, 0.1662254, 0.1827732, 0.2211776, 0.2603937, 0.30379, 0.4324605, 0.5720869, 0.7181665, 1.114681, 1.51114, 1.907603", \
                        "0.07903461, 0.08741544, 0.09490075, 0.1016859, 0.1172953, 0.1303671, 0.1417621, 0.1670382, 0.1879141, 0.2062021, 0.2480284, 0.2850813, 0.3251057, 0.4460699, 0.5796367, 0.7206367, 1.114595, 1.511083, 1.907654", \
                        "0.09866263, 0.1085928, 0.1175823, 0.1258192, 0.1450315, 0.1613309, 0.1755726, 0.2070853, 0.2327733, 0.2549729, 0.3045349, 0.3463255, 0.3838349, 0.489818, 0.6107558, 0.7410512, 1.116153, 1.511046, 1.907557", \
                        "0.1167777, 0.1278546, 0.1379769, 0.147325, 0.1694037, 0.1883606, 0.2050504, 0.2421873, 0.2723999, 0.2983127, 0.3554498, 0.402723, 0.4445334, 0.5448432, 0.6548658, 0.7756464, 1.13035, 1.512373, 1.9077", \
                        "0.1340424, 0.1460062, 0.157037, 0.1672852, 0.1916962, 0.2128774, 0.2316699, 0.2738088, 0.308209, 0.3376734, 0.4021396, 0.4548226, 0.5008856, 0.6064175, 0.7076548, 0.8200163, 1.155931, 1.522925, 1.908621" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
