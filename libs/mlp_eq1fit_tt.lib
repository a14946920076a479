/* mlp_eq1fit_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("mlp_eq1fit_tt") {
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
            capacitance : 0.003198421;
            direction : "input";
            fall_capacitance : 0.0027674;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003198421;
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
                        "0.007726904, 0.008271801, 0.008718994, 0.009144408, 0.01025063, 0.01132964, 0.01239273, 0.01519201, 0.01796427, 0.0207247, 0.02807149, 0.03540109, 0.04272956, 0.06228777, 0.08184037, 0.1013906, 0.1535924, 0.2057911, 0.2579902", \
                        "0.008677404, 0.009347001, 0.009954159, 0.01051298, 0.01183563, 0.01293114, 0.01399498, 0.0167981, 0.01957388, 0.02233689, 0.02968805, 0.03702291, 0.04434701, 0.06390652, 0.08346022, 0.103011, 0.1552135, 0.2074124, 0.2596118", \
                        "0.009404998, 0.01018449, 0.01089152, 0.01154199, 0.01307913, 0.01441475, 0.01561329, 0.01841599, 0.02119178, 0.02395544, 0.03130855, 0.03864464, 0.04597407, 0.0655276, 0.08508104, 0.1046324, 0.1568351, 0.2090343, 0.2612337", \
                        "0.009982835, 0.01086182, 0.01165936, 0.01239324, 0.01412591, 0.01562872, 0.01697537, 0.02004515, 0.02281801, 0.02558058, 0.03293292, 0.04026923, 0.04759898, 0.06715722, 0.08670371, 0.1062545, 0.1584572, 0.2106566, 0.2628562", \
                        "0.0109401, 0.01202055, 0.01300222, 0.01390588, 0.01603896, 0.01788528, 0.01953511, 0.02331847, 0.02652742, 0.0293501, 0.03669201, 0.04402445, 0.05135229, 0.070909, 0.0904592, 0.1099979, 0.1621995, 0.214398, 0.266597", \
                        "0.01155392, 0.01280957, 0.01395147, 0.01500351, 0.01748773, 0.01963691, 0.02155491, 0.02594066, 0.0296465, 0.03292027, 0.04047164, 0.04779447, 0.05511719, 0.0746678, 0.09421514, 0.1137613, 0.1659444, 0.2181414, 0.2703399", \
                        "0.01193913, 0.0133522, 0.01463832, 0.01582384, 0.01862507, 0.02104853, 0.02320993, 0.02814401, 0.03230236, 0.03596769, 0.04426885, 0.05157937, 0.05889372, 0.07843363, 0.09797669, 0.1175198, 0.1696918, 0.2218877, 0.2740848", \
                        "0.01225044, 0.01398385, 0.01556221, 0.01701834, 0.02046178, 0.02344306, 0.02610135, 0.03215793, 0.03724435, 0.04171285, 0.05178615, 0.06020385, 0.06764206, 0.08714181, 0.1066664, 0.1261995, 0.1783748, 0.2305303, 0.2827209", \
                        "0.01202449, 0.01404023, 0.01587534, 0.01756833, 0.02157344, 0.02504234, 0.02813601, 0.03517934, 0.04108443, 0.04626159, 0.057898, 0.06758822, 0.07607495, 0.09588833, 0.1153838, 0.1349012, 0.1870539, 0.2392256, 0.2913714", \
                        "0.01143292, 0.01370649, 0.01577556, 0.0176842, 0.02219822, 0.0261076, 0.02959411, 0.03753148, 0.04417896, 0.05000047, 0.06305724, 0.0739028, 0.08338412, 0.104672, 0.1241301, 0.1436244, 0.1957477, 0.2479051, 0.3000764", \
                        "0.009131753, 0.01193799, 0.01448959, 0.01684095, 0.02239888, 0.02720952, 0.03149824, 0.04125602, 0.04942001, 0.05655864, 0.07252216, 0.08573228, 0.09724528, 0.1229918, 0.1443578, 0.1638167, 0.2158402, 0.2679527, 0.3200975", \
                        "0.005948335, 0.009228522, 0.01220923, 0.01495454, 0.02143801, 0.02704527, 0.03204108, 0.04340092, 0.05289684, 0.06119444, 0.07971865, 0.09501137, 0.1083128, 0.1379815, 0.1625296, 0.1839489, 0.2360081, 0.2880537, 0.3401603", \
                        "0.002165615, 0.0058785, 0.009250845, 0.01235628, 0.01968518, 0.02601891, 0.03165873, 0.04447422, 0.05518018, 0.06452933, 0.08537705, 0.1025616, 0.1174875, 0.1507118, 0.1781406, 0.2020376, 0.2562505, 0.3082096, 0.3602666", \
                        "-0.008072916, -0.003474313, 0.0007013259, 0.004545618, 0.01361281, 0.02144166, 0.02840683, 0.04421296, 0.05739789, 0.06889722, 0.09449996, 0.1155541, 0.1338028, 0.1742966, 0.2076077, 0.2365545, 0.301091, 0.3548773, 0.4067791", \
                        "-0.01971047, -0.01433883, -0.009458374, -0.004965725, 0.005633964, 0.01478492, 0.02292219, 0.0413776, 0.05675422, 0.07015371, 0.09995263, 0.1244176, 0.1455946, 0.192491, 0.2309768, 0.2643545, 0.3385989, 0.3999076, 0.4535151", \
                        "-0.03227018, -0.02620756, -0.02069685, -0.01561933, -0.003635592, 0.006712826, 0.0159166, 0.03678197, 0.0541588, 0.06929059, 0.1029037, 0.1304713, 0.1543117, 0.2070273, 0.2502085, 0.2876098, 0.3706431, 0.4390746, 0.498627", \
                        "-0.06348535, -0.05605469, -0.04928254, -0.04303512, -0.0282622, -0.01548437, -0.004110123, 0.02168774, 0.04316103, 0.06184889, 0.1033048, 0.1372391, 0.1665375, 0.231171, 0.2839677, 0.3295908, 0.4305771, 0.513515, 0.5855276", \
                        "-0.09672031, -0.08813731, -0.08029851, -0.07305517, -0.05588805, -0.04100714, -0.02774553, 0.002367173, 0.02745254, 0.04927963, 0.09767148, 0.137238, 0.1713651, 0.2465303, 0.3078087, 0.3606844, 0.4774609, 0.5731437, 0.6560766", \
                        "-0.1312502, -0.1216665, -0.1128972, -0.1047768, -0.08549616, -0.06874653, -0.05379748, -0.01980331, 0.008542245, 0.03321519, 0.08791636, 0.1326154, 0.171138, 0.2558954, 0.3248951, 0.3843571, 0.5154924, 0.6227337, 0.7155596" \
                    );
                }
                cell_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.02224282, 0.02465213, 0.02702732, 0.02937425, 0.03553231, 0.04156531, 0.04750947, 0.06306295, 0.07831583, 0.09338727, 0.1331612, 0.1725984, 0.2118803, 0.3164453, 0.4208117, 0.5250963, 0.8034155, 1.081641, 1.35984", \
                        "0.0239326, 0.02627283, 0.02858846, 0.0308838, 0.03693549, 0.04290049, 0.0487938, 0.06431264, 0.07958764, 0.09470203, 0.1345965, 0.1741303, 0.2134847, 0.3181718, 0.4226067, 0.5269351, 0.8053182, 1.083576, 1.361794", \
                        "0.02578132, 0.02807456, 0.03034915, 0.03260771, 0.03857913, 0.04448395, 0.05033832, 0.06578226, 0.08104281, 0.09616539, 0.1361222, 0.1757214, 0.2151307, 0.3199179, 0.4244133, 0.5287813, 0.807224, 1.085512, 1.363749", \
                        "0.02771048, 0.02996782, 0.03221137, 0.03444249, 0.04035211, 0.04620816, 0.05202295, 0.0674057, 0.0826259, 0.0977404, 0.1377215, 0.1773629, 0.216813, 0.3216822, 0.4262309, 0.5306347, 0.8091329, 1.08745, 1.365705", \
                        "0.03231743, 0.03451154, 0.03670124, 0.0388852, 0.04469122, 0.05046444, 0.05621135, 0.07146018, 0.08660562, 0.1016604, 0.1416212, 0.1813041, 0.2208089, 0.3258126, 0.4304587, 0.5349329, 0.8135454, 1.091925, 1.370219", \
                        "0.0370475, 0.03918918, 0.04133564, 0.0434835, 0.04921213, 0.05492499, 0.06062194, 0.07576918, 0.09084225, 0.1058586, 0.1457344, 0.1854125, 0.2249365, 0.330019, 0.4347354, 0.5392646, 0.8179729, 1.096408, 1.374738", \
                        "0.04127444, 0.04386883, 0.04605075, 0.04816669, 0.0538291, 0.05949269, 0.06514921, 0.08021439, 0.09522755, 0.1101992, 0.150017, 0.1896475, 0.229169, 0.3342899, 0.4390545, 0.5436265, 0.8224158, 1.100901, 1.379263", \
                        "0.04965691, 0.05278669, 0.05566333, 0.05834059, 0.06467302, 0.07024004, 0.0758219, 0.09073835, 0.1056431, 0.1205301, 0.1601956, 0.1997553, 0.2392022, 0.3443263, 0.4491459, 0.5537815, 0.8327091, 1.111288, 1.389716", \
                        "0.05711139, 0.06072634, 0.06404277, 0.06712347, 0.07449539, 0.08098116, 0.08667191, 0.1014671, 0.1162859, 0.1311058, 0.1706446, 0.2101194, 0.2495437, 0.3545655, 0.4593865, 0.5640532, 0.8430662, 1.121714, 1.400197", \
                        "0.06391426, 0.06797624, 0.07169849, 0.0751523, 0.08339969, 0.09063375, 0.0971608, 0.1123073, 0.1270524, 0.1418145, 0.1812451, 0.220649, 0.2600184, 0.364947, 0.4697536, 0.5744166, 0.853477, 1.13218, 1.410702", \
                        "0.07792446, 0.08290226, 0.08746092, 0.09168624, 0.1017535, 0.1105525, 0.1184616, 0.1366984, 0.15213, 0.1667806, 0.205999, 0.2452597, 0.2845224, 0.3893154, 0.4939479, 0.5985807, 0.877658, 1.156421, 1.435008", \
                        "0.09041917, 0.09618359, 0.1014675, 0.1063677, 0.1180413, 0.1282343, 0.1373815, 0.1584016, 0.1762209, 0.1919632, 0.2310033, 0.2701372, 0.3093075, 0.4139322, 0.5185384, 0.6230136, 0.9020233, 1.1808, 1.459409", \
                        "0.1019579, 0.1084057, 0.1143258, 0.119823, 0.1329339, 0.144386, 0.1546589, 0.1782328, 0.1981591, 0.2157398, 0.2561499, 0.2951727, 0.334257, 0.4387322, 0.5432402, 0.6476752, 0.926527, 1.205289, 1.483914", \
                        "0.1263831, 0.1341069, 0.1412365, 0.147883, 0.1638083, 0.177771, 0.1903174, 0.2191035, 0.2433805, 0.2647264, 0.3128388, 0.3532259, 0.3921346, 0.4962835, 0.6005755, 0.7049187, 0.9835033, 1.262047, 1.540631", \
                        "0.1490293, 0.1577501, 0.165835, 0.1734003, 0.1916219, 0.2076815, 0.222154, 0.2554467, 0.2835446, 0.3082299, 0.3637026, 0.4098587, 0.4503202, 0.5541704, 0.6582674, 0.7624694, 1.040834, 1.319255, 1.597649", \
                        "0.1706264, 0.1801665, 0.1890392, 0.1973669, 0.2175158, 0.2353647, 0.2515068, 0.2887692, 0.3202858, 0.3479855, 0.4101742, 0.4617692, 0.5068457, 0.6122682, 0.7161743, 0.820234, 1.098422, 1.376655, 1.655008", \
                        "0.2180498, 0.2290785, 0.2393853, 0.2491013, 0.2727787, 0.2939449, 0.3132292, 0.3581351, 0.3963989, 0.4301408, 0.5059758, 0.5687814, 0.6234576, 0.7455692, 0.8501917, 0.9539303, 1.231546, 1.509548, 1.787572", \
                        "0.2634945, 0.2756925, 0.2871191, 0.2979147, 0.3243394, 0.3481041, 0.369865, 0.4209301, 0.4647754, 0.503609, 0.5912023, 0.6638371, 0.727015, 0.8676592, 0.9839177, 1.088134, 1.365177, 1.64279, 1.920615", \
                        "0.3077257, 0.3208981, 0.3332597, 0.3449561, 0.3736616, 0.3995728, 0.4233911, 0.4795972, 0.5281833, 0.5714172, 0.6693585, 0.750793, 0.8216585, 0.9792094, 1.109024, 1.222114, 1.499187, 1.776437, 2.054004" \
                    );
                }
                fall_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.0033173, 0.003681917, 0.004075239, 0.004489195, 0.005661573, 0.006895893, 0.00820488, 0.01177651, 0.01534799, 0.01891879, 0.02845369, 0.03799019, 0.04752236, 0.07297984, 0.09843696, 0.1238928, 0.1918722, 0.25985, 0.3278294", \
                        "0.004196233, 0.004651275, 0.005006841, 0.005339616, 0.006337979, 0.007433975, 0.008591112, 0.01186602, 0.01534819, 0.01891924, 0.02845379, 0.03798732, 0.04752725, 0.07298243, 0.0984367, 0.1238954, 0.1918733, 0.25985, 0.3278296", \
                        "0.004862098, 0.005368752, 0.005841389, 0.006286849, 0.007279476, 0.008240843, 0.009286024, 0.01231954, 0.01557277, 0.01896469, 0.02845445, 0.03798824, 0.04752293, 0.07298602, 0.09844125, 0.1238961, 0.1918747, 0.2598502, 0.3278307", \
                        "0.00550693, 0.006058827, 0.006573674, 0.007058645, 0.008241191, 0.009238087, 0.01017323, 0.01297788, 0.01604832, 0.01928442, 0.02845463, 0.03798876, 0.04752283, 0.07298167, 0.0984418, 0.123895, 0.1918741, 0.2598517, 0.3278313", \
                        "0.006920454, 0.007566369, 0.008165968, 0.008728945, 0.01010041, 0.01132905, 0.01245381, 0.01502989, 0.01770894, 0.02061463, 0.02904883, 0.03808418, 0.04752339, 0.07298017, 0.09844173, 0.1239053, 0.1918796, 0.2598555, 0.3278334", \
                        "0.008244886, 0.008976356, 0.009652387, 0.01028507, 0.01182086, 0.01319355, 0.01444911, 0.01740517, 0.01991135, 0.02251329, 0.03029616, 0.03880799, 0.04777942, 0.07298145, 0.09843994, 0.1238957, 0.1918768, 0.259862, 0.3278347", \
                        "0.009496775, 0.0103092, 0.0110567, 0.01175424, 0.01344031, 0.01494278, 0.01631513, 0.01954259, 0.02234232, 0.02480527, 0.03197966, 0.04001022, 0.04856882, 0.07298702, 0.09843852, 0.1238992, 0.1918909, 0.2598672, 0.3278433", \
                        "0.01217644, 0.0131585, 0.0140567, 0.01489098, 0.01689122, 0.01866201, 0.02027271, 0.02404953, 0.02731569, 0.03024291, 0.03699449, 0.04401479, 0.05171635, 0.0742733, 0.0985837, 0.1238962, 0.1918816, 0.2598884, 0.327858", \
                        "0.01465274, 0.01578673, 0.01682017, 0.01777685, 0.02006126, 0.02207194, 0.02389443, 0.02815022, 0.03182207, 0.03510838, 0.04267321, 0.0491924, 0.05612095, 0.07701447, 0.09998914, 0.1242338, 0.1918801, 0.2598672, 0.3278799", \
                        "0.01698825, 0.01825984, 0.01941649, 0.02048561, 0.0230301, 0.02526043, 0.02727628, 0.03196813, 0.03600545, 0.03961392, 0.04790964, 0.0549751, 0.06139138, 0.08074758, 0.1025011, 0.1257043, 0.1918852, 0.2598582, 0.3278518", \
                        "0.02201141, 0.02356349, 0.02497146, 0.02626899, 0.029345, 0.0320276, 0.03444149, 0.0400265, 0.04480938, 0.04906969, 0.05883873, 0.06713283, 0.07449509, 0.09195039, 0.1111643, 0.1322114, 0.1937428, 0.2598784, 0.3278392", \
                        "0.02669284, 0.02849094, 0.03011955, 0.03161741, 0.03515959, 0.03824048, 0.04100448, 0.04737821, 0.05281488, 0.0576465, 0.06869646, 0.07805873, 0.08635316, 0.1052952, 0.1225408, 0.1416701, 0.1990482, 0.2618604, 0.3279617", \
                        "0.03113847, 0.03315985, 0.03498814, 0.03666816, 0.04063215, 0.04407328, 0.04715479, 0.0542425, 0.06027136, 0.06561721, 0.07782205, 0.08814174, 0.09727488, 0.1180836, 0.1357189, 0.1531391, 0.2067121, 0.2664973, 0.330005", \
                        "0.04076256, 0.0432434, 0.0454825, 0.04753532, 0.05236856, 0.05654396, 0.06027245, 0.06881584, 0.07604839, 0.0824464, 0.09699022, 0.1092494, 0.1200714, 0.1446523, 0.1654045, 0.183776, 0.2305106, 0.284021, 0.3422001", \
                        "0.04978009, 0.05266463, 0.0552707, 0.0576563, 0.06326102, 0.06808827, 0.07239096, 0.08221114, 0.09050079, 0.09781864, 0.114402, 0.128348, 0.1406395, 0.1684983, 0.1919577, 0.2126759, 0.260032, 0.3080347, 0.361485", \
                        "0.05836778, 0.06162157, 0.0645581, 0.06724915, 0.07356549, 0.07899425, 0.08382083, 0.09481091, 0.1040566, 0.1122017, 0.1306286, 0.1460907, 0.159702, 0.1905057, 0.2163937, 0.2392135, 0.2911571, 0.3364676, 0.3855887", \
                        "0.07702306, 0.08101794, 0.08464125, 0.08796143, 0.09575178, 0.1024359, 0.108358, 0.1217746, 0.1329925, 0.1428409, 0.1650149, 0.1835417, 0.1998218, 0.2365528, 0.2673462, 0.2944376, 0.3558069, 0.4075532, 0.4534465", \
                        "0.09460045, 0.09923085, 0.1034444, 0.1073152, 0.1164194, 0.1242278, 0.131142, 0.1467476, 0.1597419, 0.1710985, 0.1965768, 0.2177839, 0.2363829, 0.2782776, 0.3132985, 0.3440844, 0.4136763, 0.4721784, 0.5238505", \
                        "0.1114627, 0.1166364, 0.1213687, 0.1257387, 0.1360257, 0.144864, 0.1526875, 0.1703252, 0.1849598, 0.1977089, 0.2262126, 0.2498644, 0.2705481, 0.317073, 0.3559134, 0.390004, 0.466972, 0.5315152, 0.5884345" \
                    );
                }
                receiver_capacitance1_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002590555, 0.002595794, 0.002600582, 0.002604795, 0.002615489, 0.002623398, 0.002632464, 0.002651949, 0.002666291, 0.002677112, 0.002695872, 0.002706843, 0.002713984, 0.002724659, 0.002730131, 0.002733452, 0.002738119, 0.002740392, 0.002741737", \
                        "0.002634976, 0.00264031, 0.002641898, 0.002644867, 0.0026515, 0.002657564, 0.002659901, 0.002672863, 0.00268297, 0.002690997, 0.002705821, 0.002715051, 0.002721288, 0.002730949, 0.002736058, 0.002739211, 0.002743707, 0.002745923, 0.002747243", \
                        "0.002661214, 0.002664015, 0.002666521, 0.002668768, 0.002673805, 0.002677986, 0.002681636, 0.002687001, 0.002694498, 0.002700641, 0.002712543, 0.002720356, 0.002725816, 0.002734561, 0.002739326, 0.002742315, 0.002746639, 0.002748797, 0.002750091", \
                        "0.002678782, 0.002681023, 0.00268408, 0.002684857, 0.002688966, 0.002692027, 0.002695044, 0.002699141, 0.002703041, 0.002707893, 0.002717618, 0.002724282, 0.00272908, 0.002737008, 0.002741454, 0.002744286, 0.002748443, 0.002750544, 0.002751811", \
                        "0.002703666, 0.00270515, 0.002706489, 0.002707696, 0.002710446, 0.002712667, 0.002714313, 0.002718241, 0.002719912, 0.002719416, 0.002727364, 0.002730694, 0.002734317, 0.002740695, 0.002744492, 0.002746996, 0.00275663, 0.002752763, 0.002753969", \
                        "0.00271827, 0.002719313, 0.002720267, 0.002721139, 0.002723139, 0.002724752, 0.002726771, 0.002728678, 0.002730689, 0.002731629, 0.002731586, 0.002735143, 0.002737948, 0.002743143, 0.002746402, 0.002748621, 0.002752086, 0.002753937, 0.002755085", \
                        "0.00272802, 0.002728783, 0.002729487, 0.002730135, 0.002731639, 0.002732874, 0.002733911, 0.002736504, 0.002737449, 0.002738422, 0.00273996, 0.002738483, 0.00274071, 0.002754203, 0.002747807, 0.002749777, 0.002752946, 0.002754682, 0.002755775", \
                        "0.002741786, 0.002742179, 0.002742553, 0.002742904, 0.002743734, 0.002744994, 0.00274503, 0.002746232, 0.002746852, 0.002747281, 0.002747323, 0.002747053, 0.002745194, 0.00274848, 0.002750116, 0.00275163, 0.00275422, 0.002755722, 0.002756697", \
                        "0.002749861, 0.002750046, 0.002750228, 0.002750425, 0.002750882, 0.002751289, 0.002751643, 0.002752367, 0.002752815, 0.002753008, 0.00275377, 0.002753235, 0.002753465, 0.002750222, 0.002751745, 0.002752926, 0.002755057, 0.002757998, 0.002757228", \
                        "0.002755223, 0.002755295, 0.00275537, 0.002755452, 0.002755678, 0.002755902, 0.002756102, 0.002756529, 0.002756769, 0.002756899, 0.002756786, 0.002757064, 0.002756893, 0.002751827, 0.002752991, 0.002753925, 0.002755688, 0.002756817, 0.002757594", \
                        "0.002762727, 0.002762669, 0.002762624, 0.002762586, 0.002762522, 0.002762492, 0.002762488, 0.002762506, 0.00276251, 0.002762542, 0.002762272, 0.002762203, 0.002761869, 0.002759917, 0.002755025, 0.002755591, 0.002756754, 0.002757574, 0.002758173", \
                        "0.002767059, 0.002766946, 0.002766847, 0.002766761, 0.002766568, 0.002766421, 0.002766304, 0.002766099, 0.002765954, 0.002765822, 0.002765436, 0.002765103, 0.002764652, 0.002763161, 0.002762764, 0.00275655, 0.00275753, 0.002758127, 0.002758589", \
                        "0.002769902, 0.002769765, 0.002769642, 0.002769531, 0.002769273, 0.002769065, 0.002768891, 0.002769145, 0.002768306, 0.002768126, 0.002767673, 0.002767367, 0.002766823, 0.002765533, 0.002764473, 0.002759383, 0.002758138, 0.002758571, 0.002758927", \
                        "0.00277382, 0.002773669, 0.002773529, 0.0027734, 0.002773091, 0.002772828, 0.002772599, 0.002772107, 0.002771728, 0.002771451, 0.002770844, 0.002770437, 0.002770063, 0.002770999, 0.002767888, 0.002767407, 0.002761395, 0.002759358, 0.002759542", \
                        "0.002776198, 0.002776045, 0.0027759, 0.002775763, 0.002775431, 0.002775385, 0.002774873, 0.002774265, 0.00277383, 0.002773498, 0.002772786, 0.002772271, 0.002771914, 0.002770885, 0.002770219, 0.002769244, 0.002764335, 0.002762281, 0.002760138", \
                        "0.002778219, 0.002777824, 0.002777675, 0.002777539, 0.0027772, 0.002776899, 0.002776625, 0.002776009, 0.002775511, 0.002775084, 0.002774192, 0.002773665, 0.002773216, 0.002772253, 0.002771562, 0.002770597, 0.002768711, 0.002764113, 0.002762767", \
                        "0.002780453, 0.002780318, 0.002780189, 0.002780065, 0.002779755, 0.002779472, 0.002779211, 0.002778603, 0.002778093, 0.00277765, 0.002776741, 0.002776027, 0.002775513, 0.002774352, 0.002773612, 0.002773161, 0.002771495, 0.002769913, 0.002766859", \
                        "0.002781837, 0.002781907, 0.002781607, 0.002781499, 0.002781223, 0.002780968, 0.002780773, 0.002780167, 0.00277968, 0.002779262, 0.002778326, 0.002777634, 0.002777061, 0.002775949, 0.002775049, 0.002774454, 0.002773025, 0.002769671, 0.002771683", \
                        "0.002782723, 0.00278262, 0.002782521, 0.002782424, 0.002782179, 0.002781949, 0.002781735, 0.002781215, 0.002780756, 0.002780363, 0.002779473, 0.002778743, 0.002778163, 0.002777049, 0.002776235, 0.002775506, 0.002774087, 0.002772947, 0.00277238" \
                    );
                }
                receiver_capacitance1_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.002217692, 0.002261437, 0.002298868, 0.002330939, 0.002396633, 0.00244238, 0.002475523, 0.002530067, 0.002559951, 0.002578396, 0.002603846, 0.002614632, 0.00262238, 0.002632937, 0.002637931, 0.002640837, 0.002644773, 0.002646631, 0.002647712", \
                        "0.00229425, 0.002325029, 0.002352644, 0.002377171, 0.002429736, 0.002468067, 0.002496691, 0.002545328, 0.002572791, 0.002590053, 0.002614247, 0.002625224, 0.002630103, 0.002640188, 0.002644972, 0.002647759, 0.002651539, 0.002653324, 0.002654363", \
                        "0.002357491, 0.002378679, 0.002398686, 0.002417148, 0.002458609, 0.002490292, 0.002515154, 0.00255743, 0.002582315, 0.002598227, 0.002621034, 0.002631868, 0.002638223, 0.002644125, 0.002648692, 0.002651359, 0.002654982, 0.002656696, 0.002657694", \
                        "0.002411037, 0.002424917, 0.002438929, 0.00245246, 0.002484525, 0.002510326, 0.002530824, 0.002568007, 0.002590324, 0.002604864, 0.002626133, 0.002636514, 0.002642508, 0.002649879, 0.002651053, 0.0026536, 0.002657067, 0.00265871, 0.002659669", \
                        "0.002509171, 0.002511421, 0.002515538, 0.002520683, 0.002535991, 0.002550671, 0.002563535, 0.00258923, 0.002605984, 0.002617423, 0.002634938, 0.00264382, 0.002648923, 0.002655242, 0.002657018, 0.002656684, 0.002665454, 0.002661281, 0.002662148", \
                        "0.002583889, 0.002578566, 0.002576078, 0.002575469, 0.002578727, 0.002584936, 0.00259171, 0.002607713, 0.002619508, 0.002628075, 0.002641965, 0.002649368, 0.002653778, 0.002659591, 0.002662243, 0.002662132, 0.002661409, 0.002662736, 0.002663515", \
                        "0.002642835, 0.002632323, 0.002625118, 0.002620394, 0.002614793, 0.002614473, 0.00261638, 0.002624263, 0.002631688, 0.002637652, 0.002648123, 0.002654082, 0.002657773, 0.002662806, 0.002664286, 0.002665227, 0.002662608, 0.00266378, 0.002664471", \
                        "0.002733226, 0.002717624, 0.002705178, 0.002695299, 0.002678368, 0.002668421, 0.002662652, 0.002656741, 0.002656121, 0.00265703, 0.002660529, 0.002663335, 0.002665325, 0.002668219, 0.002669467, 0.002669788, 0.002670143, 0.002665578, 0.002666068", \
                        "0.002794068, 0.00277549, 0.002761164, 0.002749394, 0.002726009, 0.002710122, 0.002699134, 0.002682487, 0.002676543, 0.002673624, 0.002671386, 0.002671403, 0.002671817, 0.002672809, 0.002673262, 0.002673589, 0.00267313, 0.002671228, 0.002667288", \
                        "0.00284323, 0.002819362, 0.002801814, 0.002788149, 0.002762188, 0.002744253, 0.002730871, 0.002708343, 0.002696361, 0.002689977, 0.002681222, 0.002678724, 0.002677686, 0.002676747, 0.002676425, 0.002676072, 0.002675429, 0.002674126, 0.002672598", \
                        "0.002941685, 0.002905757, 0.002879185, 0.002858857, 0.002821613, 0.00279821, 0.002781723, 0.002753324, 0.002735583, 0.002723763, 0.002705875, 0.002697419, 0.002692516, 0.002686321, 0.002683743, 0.002682233, 0.002679685, 0.002678439, 0.002676743", \
                        "0.003027371, 0.002981426, 0.002947026, 0.00292032, 0.002871415, 0.002840663, 0.002819397, 0.002784713, 0.002764258, 0.002750008, 0.002726735, 0.002714139, 0.002706431, 0.002695838, 0.002690888, 0.002688138, 0.002684511, 0.002681941, 0.002680094", \
                        "0.003103395, 0.003049474, 0.003008511, 0.002976371, 0.002916952, 0.002879202, 0.002853049, 0.002810768, 0.002786804, 0.00277073, 0.002744223, 0.002728833, 0.002718987, 0.002704741, 0.002697714, 0.002693655, 0.002687946, 0.002684895, 0.002682916", \
                        "0.003249792, 0.003183968, 0.003131965, 0.003090278, 0.003011038, 0.002959392, 0.002923079, 0.002863815, 0.002830481, 0.00280889, 0.002775502, 0.002756993, 0.002743494, 0.002723046, 0.002712125, 0.002705472, 0.002696125, 0.00269134, 0.002688455", \
                        "0.003364401, 0.003293244, 0.003235228, 0.003187369, 0.003093733, 0.003030995, 0.002986153, 0.002911836, 0.002869558, 0.002842148, 0.002800535, 0.002778005, 0.002763037, 0.002738835, 0.00272511, 0.002716421, 0.00270364, 0.00269721, 0.002693379", \
                        "0.00345543, 0.003383174, 0.003322332, 0.003270906, 0.003167293, 0.003095879, 0.003043963, 0.002956491, 0.002906038, 0.002873126, 0.002823173, 0.002796592, 0.002779493, 0.002752379, 0.002736645, 0.002726306, 0.002710796, 0.002702876, 0.002698053", \
                        "0.003591906, 0.003542073, 0.003477783, 0.003423442, 0.003308855, 0.003224769, 0.003161194, 0.003049712, 0.002983174, 0.002938982, 0.00287104, 0.002834897, 0.002812145, 0.002778068, 0.002759025, 0.002746194, 0.002725929, 0.002714764, 0.002708805", \
                        "0.003615238, 0.00360795, 0.003586062, 0.003542604, 0.003419976, 0.003330421, 0.003260145, 0.003132001, 0.003052754, 0.002999118, 0.002915587, 0.002870059, 0.002841664, 0.002799736, 0.002777386, 0.002762738, 0.002739013, 0.00272561, 0.002717026", \
                        "0.003618026, 0.003617112, 0.003613831, 0.003603947, 0.003513398, 0.003418023, 0.003344471, 0.00320521, 0.003116126, 0.003054638, 0.002957062, 0.002903314, 0.002869528, 0.002819635, 0.002793635, 0.00277704, 0.002750706, 0.002735493, 0.002725491" \
                    );
                }
                receiver_capacitance2_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002566431, 0.002570358, 0.002573329, 0.002575746, 0.002578743, 0.002578383, 0.002578373, 0.002576165, 0.002573316, 0.002570735, 0.002565697, 0.002562538, 0.002560434, 0.002557248, 0.002555601, 0.002554599, 0.002553184, 0.00255249, 0.002552078", \
                        "0.002613873, 0.002608999, 0.002605478, 0.002602772, 0.002597832, 0.002593796, 0.002589441, 0.002583558, 0.002579097, 0.002575579, 0.002569128, 0.002565151, 0.002562482, 0.002558398, 0.00255626, 0.002554949, 0.002553085, 0.002552168, 0.002551622", \
                        "0.002665291, 0.002651688, 0.00264181, 0.002634236, 0.002620521, 0.002611712, 0.002605294, 0.002592994, 0.002586289, 0.00258148, 0.002573233, 0.002568319, 0.002565051, 0.002560043, 0.002557412, 0.002555789, 0.002553481, 0.002552343, 0.002551665", \
                        "0.00271986, 0.002697164, 0.002680627, 0.002668021, 0.002645359, 0.002631467, 0.002621351, 0.0026067, 0.002594391, 0.002588053, 0.002577708, 0.002571756, 0.002567849, 0.002561888, 0.002558756, 0.002556828, 0.002554078, 0.00255272, 0.00255191", \
                        "0.002851665, 0.002807648, 0.002775573, 0.002751127, 0.002707359, 0.002680406, 0.002662223, 0.00263273, 0.002617306, 0.002604867, 0.002593585, 0.002580298, 0.002574753, 0.002566471, 0.002562194, 0.002559561, 0.002558534, 0.002553944, 0.002552835", \
                        "0.002982077, 0.00291866, 0.00287198, 0.002836215, 0.002771898, 0.002732206, 0.00270517, 0.002662546, 0.00263898, 0.002624399, 0.002600983, 0.002589431, 0.002582183, 0.002571487, 0.002565968, 0.002562584, 0.002557764, 0.002555385, 0.002553967", \
                        "0.003104845, 0.003025664, 0.002966213, 0.00292016, 0.002836559, 0.002784597, 0.00274914, 0.00269326, 0.002662378, 0.002642962, 0.002614102, 0.002598805, 0.002589728, 0.002578349, 0.002569789, 0.002565674, 0.002559817, 0.002556922, 0.002555194", \
                        "0.003350779, 0.003250206, 0.003167168, 0.003102214, 0.002981091, 0.002903611, 0.002850025, 0.002764439, 0.002717721, 0.002688162, 0.002645238, 0.002623296, 0.002607578, 0.002588472, 0.002578665, 0.002572824, 0.00256456, 0.002560486, 0.002558054", \
                        "0.00350312, 0.003431724, 0.003351094, 0.003272127, 0.003115697, 0.003017119, 0.002947746, 0.002835096, 0.0027727, 0.002733155, 0.002674371, 0.002645061, 0.002626388, 0.002600308, 0.002587643, 0.002580025, 0.002569319, 0.002564365, 0.002560933", \
                        "0.003571042, 0.003533267, 0.003481212, 0.003418913, 0.003246832, 0.003124085, 0.003040933, 0.002904085, 0.00282711, 0.002777901, 0.002705353, 0.002667731, 0.002644945, 0.002612442, 0.002596719, 0.0025873, 0.002574114, 0.002567669, 0.002563832", \
                        "0.003611332, 0.003605396, 0.003594014, 0.003575586, 0.003489262, 0.003367376, 0.003248115, 0.003054552, 0.002948062, 0.002878552, 0.002774424, 0.002720444, 0.00268759, 0.002641791, 0.002617677, 0.002604053, 0.002585098, 0.002575887, 0.002570422", \
                        "0.003617702, 0.003616933, 0.003615008, 0.003611062, 0.003583669, 0.003524158, 0.003437278, 0.003198486, 0.003061836, 0.00297492, 0.002842171, 0.002772676, 0.002730083, 0.002669755, 0.002638972, 0.002621646, 0.002596092, 0.002584091, 0.002576987", \
                        "0.003619884, 0.00361982, 0.003619549, 0.003618819, 0.003611422, 0.003588619, 0.003544192, 0.003348484, 0.003171941, 0.003066351, 0.002907869, 0.002823573, 0.002771643, 0.002697381, 0.002660459, 0.002638602, 0.002607065, 0.00259227, 0.002583522", \
                        "0.003622105, 0.003622186, 0.003622255, 0.003622307, 0.003622156, 0.003620457, 0.003614533, 0.003555058, 0.003426718, 0.003280363, 0.003051156, 0.002936839, 0.002864771, 0.002760383, 0.002708043, 0.002676185, 0.002632567, 0.00261102, 0.002598487", \
                        "0.003622955, 0.003623056, 0.003623152, 0.003623242, 0.003623445, 0.00362351, 0.003623022, 0.003610454, 0.003560786, 0.003467822, 0.003189737, 0.003043574, 0.002954006, 0.002821853, 0.002754594, 0.002714272, 0.00265753, 0.002629796, 0.002613423", \
                        "0.003623174, 0.003623287, 0.003623395, 0.003623494, 0.003623739, 0.003623946, 0.003624075, 0.003621992, 0.003606565, 0.003564138, 0.003338929, 0.00314626, 0.003038965, 0.002881681, 0.002800603, 0.002751631, 0.002682485, 0.002648747, 0.002628222", \
                        "0.003623278, 0.003623381, 0.003623482, 0.003623578, 0.003623821, 0.003624042, 0.003624247, 0.00362467, 0.00362422, 0.003619919, 0.003552938, 0.003396518, 0.003233882, 0.00301261, 0.002902875, 0.002835184, 0.002738152, 0.002690682, 0.002662382", \
                        "0.003623263, 0.003623355, 0.003623445, 0.003623531, 0.003623752, 0.003623958, 0.003624148, 0.003624604, 0.003624957, 0.003624883, 0.003611167, 0.003546434, 0.003427542, 0.003136028, 0.002999647, 0.00291515, 0.002792806, 0.002731791, 0.002695303", \
                        "0.003623231, 0.003623313, 0.003623392, 0.00362347, 0.003623668, 0.003623855, 0.003624031, 0.003624458, 0.003624835, 0.003625124, 0.00362308, 0.003601969, 0.003542239, 0.003269503, 0.00309156, 0.00299194, 0.002846121, 0.002772481, 0.002728362" \
                    );
                }
                receiver_capacitance2_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.003527004, 0.003389332, 0.003285043, 0.003203188, 0.003051916, 0.002956382, 0.002890864, 0.002787814, 0.002732834, 0.00269891, 0.002650849, 0.002625728, 0.002611947, 0.002593094, 0.002584129, 0.002578892, 0.002571773, 0.0025684, 0.002566432", \
                        "0.003859664, 0.003702295, 0.003550208, 0.003430277, 0.003227477, 0.003100988, 0.003013538, 0.00287449, 0.002799315, 0.002752498, 0.002685614, 0.002652907, 0.002631045, 0.002604067, 0.002591162, 0.002583599, 0.002573285, 0.002568385, 0.002565522", \
                        "0.0039584, 0.003890303, 0.003799383, 0.003691156, 0.00340904, 0.003240202, 0.003132115, 0.002959997, 0.002865901, 0.002806862, 0.002721641, 0.002679284, 0.002653647, 0.002617207, 0.002600396, 0.002590517, 0.002577016, 0.002570591, 0.002566833", \
                        "0.003946424, 0.003919887, 0.003881548, 0.003828828, 0.003623751, 0.003400173, 0.003250393, 0.003043652, 0.002931684, 0.002860956, 0.002758054, 0.002706459, 0.002675403, 0.002631993, 0.00261045, 0.002598275, 0.002581607, 0.002573664, 0.002569014", \
                        "0.003869284, 0.003866481, 0.003860967, 0.003852688, 0.003810404, 0.003723629, 0.003591277, 0.003240822, 0.00307965, 0.002983342, 0.002841815, 0.00276999, 0.002726651, 0.002666002, 0.002636946, 0.002617517, 0.002595393, 0.002582148, 0.002575447", \
                        "0.003802113, 0.003807347, 0.003809695, 0.003810054, 0.003803766, 0.003784396, 0.003742987, 0.003502333, 0.003240014, 0.003103348, 0.002924147, 0.002832938, 0.002777506, 0.002699273, 0.002660611, 0.002638803, 0.002606221, 0.00259132, 0.002582577", \
                        "0.003747729, 0.003758266, 0.003765321, 0.003769979, 0.003775163, 0.003773378, 0.00376381, 0.003665239, 0.003451063, 0.003241751, 0.003004935, 0.002895004, 0.002827886, 0.002732715, 0.002686511, 0.002658545, 0.002619071, 0.002600724, 0.00258995", \
                        "0.00366317, 0.003678733, 0.003691141, 0.003700986, 0.003717828, 0.00372767, 0.003733189, 0.003732478, 0.00369311, 0.00359058, 0.003206519, 0.00303505, 0.002941833, 0.002809349, 0.002743686, 0.002704614, 0.002649532, 0.002622699, 0.002607281", \
                        "0.003605421, 0.003623969, 0.003638269, 0.003650013, 0.003673333, 0.003689157, 0.003700081, 0.00371621, 0.003717126, 0.0036975, 0.003473782, 0.003189758, 0.003053777, 0.002884345, 0.002800429, 0.002749904, 0.002679595, 0.002646443, 0.00262481", \
                        "0.003558278, 0.003582045, 0.003599569, 0.003613211, 0.00363912, 0.003657004, 0.003670338, 0.003692729, 0.003704072, 0.003706864, 0.003629145, 0.003397877, 0.003180065, 0.002958123, 0.002856482, 0.002795366, 0.002709504, 0.002668132, 0.002643891", \
                        "0.00346222, 0.003498126, 0.00352468, 0.003545108, 0.003582194, 0.00360556, 0.003622012, 0.003650326, 0.003667987, 0.003679679, 0.003691722, 0.003652584, 0.003529543, 0.003131968, 0.002981702, 0.002896698, 0.002777377, 0.00271858, 0.002684264", \
                        "0.003377864, 0.003423791, 0.003458175, 0.003484867, 0.003533736, 0.003564457, 0.003585693, 0.003620309, 0.003640702, 0.003654895, 0.003677721, 0.003684049, 0.003659934, 0.003376221, 0.00310972, 0.002995258, 0.002843094, 0.00276825, 0.002723961", \
                        "0.003302669, 0.003356573, 0.003397521, 0.003429648, 0.003489035, 0.003526756, 0.003552884, 0.003595104, 0.003619015, 0.003635041, 0.003661414, 0.003676002, 0.00367953, 0.003562754, 0.003283014, 0.003096887, 0.002907757, 0.002817334, 0.00276324", \
                        "0.003157448, 0.003223304, 0.00327514, 0.003316815, 0.003396028, 0.00344765, 0.003483941, 0.003543155, 0.003576445, 0.003597997, 0.003631295, 0.003650247, 0.003663036, 0.003671795, 0.003598672, 0.00342154, 0.003055121, 0.002927515, 0.00285216", \
                        "0.003043308, 0.003114452, 0.003172468, 0.003220304, 0.003313915, 0.003376631, 0.003421454, 0.003495727, 0.003537967, 0.003565344, 0.003606878, 0.00362934, 0.003644245, 0.003667498, 0.003666966, 0.003614136, 0.003243753, 0.00303605, 0.002938958", \
                        "0.002952644, 0.003024887, 0.003085718, 0.003137135, 0.003240724, 0.003312118, 0.003364016, 0.003451448, 0.003501867, 0.003534748, 0.003584631, 0.003611152, 0.003628197, 0.003655132, 0.003668724, 0.003663735, 0.003458229, 0.00316047, 0.003024811", \
                        "0.002816632, 0.002866453, 0.002930734, 0.002985065, 0.003099632, 0.0031837, 0.003247268, 0.003358706, 0.003425214, 0.003469381, 0.003537263, 0.003573356, 0.003596064, 0.003630039, 0.003648976, 0.003661295, 0.003651673, 0.003509219, 0.003280192", \
                        "0.002793548, 0.002800825, 0.002822702, 0.002866152, 0.002988761, 0.0030783, 0.003148561, 0.003276673, 0.003355893, 0.003409506, 0.003493323, 0.003538469, 0.003566826, 0.003608664, 0.003630939, 0.003645511, 0.003666096, 0.003642898, 0.003534283", \
                        "0.002790917, 0.002791819, 0.002795091, 0.002804967, 0.002895498, 0.002991013, 0.003064531, 0.003203628, 0.003292687, 0.003354154, 0.003451959, 0.00350539, 0.003539141, 0.003588955, 0.003614887, 0.003631423, 0.003657348, 0.003665418, 0.003636614" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.01521505, 0.01813788, 0.02106092, 0.0239835, 0.03178422, 0.03958731, 0.04738483, 0.0682088, 0.08902961, 0.1098512, 0.1654507, 0.2210477, 0.2766451, 0.4251075, 0.5735703, 0.7220317, 1.118475, 1.51491, 1.911356", \
                        "0.01521575, 0.01813868, 0.02106109, 0.02398312, 0.03178445, 0.03958568, 0.04738677, 0.06821089, 0.08903127, 0.1098533, 0.165451, 0.2210484, 0.2766461, 0.4251074, 0.5735703, 0.7220319, 1.118475, 1.51491, 1.911356", \
                        "0.0152156, 0.01813857, 0.02106041, 0.02398349, 0.03178454, 0.03958567, 0.04738524, 0.06821436, 0.0890325, 0.1098521, 0.165452, 0.221049, 0.2766467, 0.4251084, 0.5735707, 0.722032, 1.118475, 1.51491, 1.911356", \
                        "0.01521585, 0.01813877, 0.02106069, 0.02398281, 0.03178532, 0.03958568, 0.04738402, 0.06820883, 0.08903594, 0.1098565, 0.1654528, 0.2210498, 0.2766476, 0.4251087, 0.5735714, 0.7220326, 1.118475, 1.51491, 1.911356", \
                        "0.01579365, 0.01837097, 0.02106946, 0.02398358, 0.0317839, 0.03958558, 0.04738442, 0.06820874, 0.08903305, 0.1098579, 0.1654572, 0.2210544, 0.2766494, 0.4251107, 0.5735713, 0.7220329, 1.118475, 1.51491, 1.911356", \
                        "0.01736865, 0.01971067, 0.02217331, 0.02472577, 0.03187207, 0.03958568, 0.04738429, 0.06821061, 0.08903418, 0.1098568, 0.1654581, 0.2210546, 0.2766545, 0.4251098, 0.5735749, 0.7220338, 1.118477, 1.514911, 1.911356", \
                        "0.0193069, 0.02142745, 0.02369239, 0.02606809, 0.03280303, 0.03993575, 0.04738568, 0.06820864, 0.08903341, 0.1098569, 0.1654582, 0.2210655, 0.2766618, 0.4251165, 0.5735771, 0.7220354, 1.118478, 1.514911, 1.911357", \
                        "0.0243277, 0.02636191, 0.02819886, 0.0301968, 0.03607485, 0.04248623, 0.04926074, 0.06852025, 0.08903307, 0.109857, 0.1654592, 0.2210585, 0.2766729, 0.4251262, 0.5735751, 0.7220432, 1.118481, 1.514915, 1.91136", \
                        "0.02800422, 0.03067665, 0.03315454, 0.03530059, 0.04039452, 0.04616082, 0.0523688, 0.07036815, 0.08968332, 0.1098565, 0.1654571, 0.2210541, 0.2766609, 0.4251376, 0.5735751, 0.7220467, 1.118487, 1.514913, 1.911363", \
                        "0.03150127, 0.03441777, 0.03710406, 0.03961763, 0.04540763, 0.05058656, 0.0562828, 0.0731241, 0.09149206, 0.1108346, 0.1654544, 0.2210598, 0.2766604, 0.4251528, 0.5736006, 0.7220619, 1.118486, 1.514913, 1.911364", \
                        "0.03886401, 0.04234388, 0.04551954, 0.04846189, 0.05551481, 0.0617778, 0.06726995, 0.08179166, 0.09821686, 0.1158771, 0.166793, 0.2210565, 0.2766541, 0.425131, 0.5736424, 0.7220701, 1.118518, 1.514935, 1.91136", \
                        "0.04537954, 0.04941335, 0.05307307, 0.05644219, 0.06445208, 0.07147604, 0.07785249, 0.0925408, 0.1073015, 0.1234862, 0.1711353, 0.2227444, 0.2767469, 0.4251252, 0.5736022, 0.7221362, 1.118528, 1.514928, 1.911394", \
                        "0.05121635, 0.05577786, 0.05991218, 0.06370716, 0.07266141, 0.08044621, 0.08745706, 0.1038361, 0.1179183, 0.1328105, 0.177496, 0.2267051, 0.2786925, 0.4251152, 0.5736028, 0.7221263, 1.118575, 1.514919, 1.911415", \
                        "0.06283192, 0.06849197, 0.07362576, 0.0783349, 0.08938777, 0.09890041, 0.1073567, 0.1267647, 0.1433574, 0.15829, 0.1972929, 0.2415777, 0.2893368, 0.4271308, 0.5735943, 0.7220627, 1.118596, 1.515005, 1.911379", \
                        "0.0728078, 0.07936586, 0.08535284, 0.09086525, 0.103837, 0.114977, 0.1248448, 0.1472342, 0.1660805, 0.1827987, 0.2216536, 0.2618081, 0.3058659, 0.4355316, 0.5756628, 0.7220523, 1.1185, 1.514961, 1.911423", \
                        "0.08179595, 0.08908841, 0.09579137, 0.1019937, 0.1166683, 0.1293126, 0.1405058, 0.1657833, 0.186853, 0.205396, 0.2477966, 0.2855246, 0.3263339, 0.4486087, 0.5828449, 0.7242406, 1.118514, 1.515073, 1.911519", \
                        "0.1004437, 0.1089965, 0.1169471, 0.1243821, 0.1422449, 0.1578521, 0.1717599, 0.2031989, 0.2292018, 0.2517797, 0.30232, 0.3448546, 0.3828816, 0.4908266, 0.6128588, 0.7438952, 1.119868, 1.514981, 1.911456", \
                        "0.1175597, 0.1269815, 0.1358228, 0.1441678, 0.1644248, 0.1823718, 0.1985297, 0.2353295, 0.2658639, 0.2923022, 0.3508108, 0.3991801, 0.4417876, 0.5439758, 0.6555714, 0.7774094, 1.133487, 1.516187, 1.911538", \
                        "0.1338627, 0.1439454, 0.1534599, 0.1624877, 0.1846178, 0.2044469, 0.2224379, 0.2638772, 0.2985023, 0.3285237, 0.3946719, 0.4487943, 0.4959517, 0.6034651, 0.7067094, 0.8203823, 1.158243, 1.526171, 1.912313" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
