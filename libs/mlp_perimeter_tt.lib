/* mlp_perimeter_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("mlp_perimeter_tt") {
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
            capacitance : 0.003185015;
            direction : "input";
            fall_capacitance : 0.0027561;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003185015;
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
                        "0.00773102, 0.008279365, 0.008728437, 0.009156718, 0.01027024, 0.01135629, 0.01242626, 0.01524349, 0.01803353, 0.02081159, 0.02820552, 0.0355824, 0.04295746, 0.06264138, 0.08231943, 0.1019951, 0.154532, 0.2070656, 0.2595998", \
                        "0.008682177, 0.009355993, 0.009966625, 0.0105285, 0.01185763, 0.01295779, 0.01402852, 0.01684977, 0.01964341, 0.02242415, 0.02982242, 0.0372045, 0.04457535, 0.06426082, 0.08393979, 0.1036159, 0.1561535, 0.2086875, 0.2612219", \
                        "0.009410315, 0.01019476, 0.01090584, 0.01155986, 0.01310455, 0.01444611, 0.01564768, 0.01846786, 0.02126161, 0.024043, 0.03144333, 0.03882648, 0.04620296, 0.0658819, 0.08556145, 0.1052376, 0.1577758, 0.21031, 0.2628445", \
                        "0.009988823, 0.01087333, 0.01167546, 0.01241328, 0.01415447, 0.01566397, 0.01701626, 0.02009715, 0.02288802, 0.02566844, 0.0330681, 0.0404515, 0.0478284, 0.06751211, 0.0871838, 0.1068604, 0.1593987, 0.2119328, 0.2644673", \
                        "0.01094763, 0.01203477, 0.01302198, 0.01393059, 0.01607421, 0.01792864, 0.01958533, 0.02338348, 0.02660424, 0.02943841, 0.03682799, 0.04420767, 0.05158263, 0.07126514, 0.09094065, 0.110605, 0.1631417, 0.2156753, 0.2682095", \
                        "0.01156303, 0.01282641, 0.01397485, 0.01503259, 0.01752884, 0.01968756, 0.02161366, 0.02601616, 0.02973543, 0.03302072, 0.04060823, 0.04797834, 0.05534839, 0.0750249, 0.09469817, 0.1143696, 0.1668867, 0.2194203, 0.2719534", \
                        "0.01194988, 0.01337176, 0.01466517, 0.01585696, 0.01867174, 0.02110595, 0.02327631, 0.02822938, 0.03240271, 0.03608089, 0.04440752, 0.05176412, 0.05912576, 0.07879161, 0.0984605, 0.1181291, 0.1706354, 0.2231664, 0.2756992", \
                        "0.01226532, 0.01400935, 0.01559661, 0.01706041, 0.02052047, 0.02351484, 0.02618406, 0.03226386, 0.03736832, 0.04185217, 0.05195928, 0.06040336, 0.06787596, 0.08750185, 0.1071522, 0.126811, 0.1793218, 0.2318104, 0.2843404", \
                        "0.01204322, 0.01407162, 0.01591697, 0.01761887, 0.02164323, 0.02512741, 0.02823338, 0.03530389, 0.04122953, 0.04642473, 0.0580992, 0.06782081, 0.07633477, 0.09625004, 0.1158723, 0.135515, 0.1880037, 0.2405102, 0.2929893", \
                        "0.01145583, 0.0137435, 0.01582427, 0.01774281, 0.02227835, 0.02620487, 0.02970561, 0.03767286, 0.04434444, 0.0501852, 0.06328514, 0.0741651, 0.08367668, 0.1050356, 0.1246196, 0.1442407, 0.1966993, 0.2491927, 0.3016985", \
                        "0.009164515, 0.01198782, 0.01455386, 0.01691749, 0.02250183, 0.02733314, 0.03163914, 0.04143383, 0.04962672, 0.05678908, 0.07280453, 0.08605592, 0.09760506, 0.1234311, 0.1448622, 0.1644373, 0.2167976, 0.2692454, 0.3217261", \
                        "0.005991343, 0.009291437, 0.01228836, 0.01504828, 0.02156238, 0.02719369, 0.03220957, 0.04361124, 0.05314086, 0.06146661, 0.08005049, 0.09539085, 0.1087335, 0.1384916, 0.1631144, 0.1845999, 0.2369706, 0.289351, 0.3417933", \
                        "0.002218667, 0.005954592, 0.00934567, 0.01246705, 0.01983021, 0.02619137, 0.03185362, 0.04471607, 0.05545927, 0.06483888, 0.08575375, 0.1029914, 0.1179633, 0.1512868, 0.1788002, 0.202769, 0.2572161, 0.3095123, 0.3619062", \
                        "-0.00799471, -0.003368103, 0.0008303237, 0.004694702, 0.01380355, 0.0216654, 0.02865809, 0.04452172, 0.05775246, 0.06928871, 0.09497326, 0.1160918, 0.1343971, 0.1750109, 0.2084219, 0.237453, 0.3021829, 0.3561912, 0.4084284", \
                        "-0.01960442, -0.01420067, -0.009294937, -0.004778934, 0.005869546, 0.01505712, 0.02322777, 0.04174807, 0.05717789, 0.07062006, 0.100511, 0.1250509, 0.1462921, 0.1933287, 0.2319282, 0.2654047, 0.3398688, 0.4013594, 0.455173", \
                        "-0.03213655, -0.02603841, -0.02049765, -0.01539446, -0.003356876, 0.007033901, 0.0162728, 0.03721294, 0.05464628, 0.06982639, 0.1035467, 0.1311974, 0.155107, 0.207976, 0.2512866, 0.2887959, 0.3720789, 0.4407055, 0.5004421", \
                        "-0.06328244, -0.05580703, -0.04900187, -0.04272389, -0.02788476, -0.0150557, -0.003639008, 0.02224668, 0.04379306, 0.06253773, 0.1041209, 0.1381579, 0.16754, 0.2323648, 0.2853144, 0.3310666, 0.4323431, 0.5155273, 0.587746", \
                        "-0.09644235, -0.08781036, -0.07993243, -0.07265271, -0.05541231, -0.04047182, -0.02716265, 0.003052439, 0.02821572, 0.0501104, 0.0986503, 0.1383336, 0.1725563, 0.2479353, 0.3093991, 0.3624172, 0.4795411, 0.5754959, 0.6586761", \
                        "-0.1308951, -0.1212581, -0.1124444, -0.1042872, -0.08492276, -0.06810734, -0.05310364, -0.0189995, 0.009434431, 0.03418632, 0.08904479, 0.1338742, 0.1725107, 0.2575039, 0.3267034, 0.3863379, 0.5178425, 0.6254033, 0.7184968" \
                    );
                }
                cell_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.02211505, 0.02452602, 0.02690244, 0.0292501, 0.03540948, 0.04144241, 0.04738634, 0.06293733, 0.07818765, 0.09325652, 0.133025, 0.1724586, 0.211738, 0.3162989, 0.4206632, 0.5249465, 0.8032638, 1.081488, 1.359686", \
                        "0.02381003, 0.02615141, 0.02846788, 0.03076385, 0.03681641, 0.04278161, 0.04867447, 0.06419181, 0.07946474, 0.09457682, 0.1344657, 0.1739952, 0.2133468, 0.3180288, 0.422461, 0.5267875, 0.805168, 1.083424, 1.361641", \
                        "0.02566203, 0.0279561, 0.03023122, 0.03249021, 0.03846249, 0.0443674, 0.05022175, 0.06566483, 0.08092336, 0.09604368, 0.1359956, 0.1755904, 0.2149965, 0.319778, 0.42427, 0.5286358, 0.8070753, 1.085362, 1.363597", \
                        "0.0275937, 0.02985166, 0.03209538, 0.03432686, 0.04023712, 0.04609323, 0.05190796, 0.06729009, 0.08250881, 0.09762151, 0.1375977, 0.1772354, 0.2166819, 0.321545, 0.4260898, 0.5304912, 0.8089857, 1.087301, 1.365555", \
                        "0.03220427, 0.03439864, 0.03658825, 0.03877242, 0.04457864, 0.0503517, 0.05609878, 0.071347, 0.08649169, 0.1015452, 0.141503, 0.1811818, 0.2206836, 0.3256807, 0.4303224, 0.5347936, 0.8134012, 1.091778, 1.37007", \
                        "0.03693728, 0.03907838, 0.04122492, 0.04337259, 0.04910091, 0.05481368, 0.06051072, 0.07565753, 0.09073005, 0.1057457, 0.1456185, 0.1852938, 0.2248149, 0.3298912, 0.4346029, 0.5391288, 0.8178314, 1.096264, 1.374591", \
                        "0.04113521, 0.04374031, 0.04594181, 0.0480569, 0.05371923, 0.05938228, 0.06503897, 0.08010338, 0.09511643, 0.1100874, 0.1499035, 0.1895314, 0.2290504, 0.3341653, 0.4389254, 0.5434937, 0.8222768, 1.100758, 1.379118", \
                        "0.04949167, 0.0526347, 0.05552154, 0.05820727, 0.06456449, 0.07013141, 0.07571266, 0.09062864, 0.1055332, 0.1204198, 0.1600842, 0.1996398, 0.2390874, 0.3442073, 0.4490223, 0.5536545, 0.8325753, 1.11115, 1.389575", \
                        "0.0569217, 0.06055256, 0.06388114, 0.06697165, 0.07436222, 0.08086091, 0.08656366, 0.1013579, 0.1161767, 0.1309962, 0.1705341, 0.2100079, 0.2494313, 0.3544494, 0.4592673, 0.5639304, 0.8429364, 1.12158, 1.400059", \
                        "0.06370189, 0.06778221, 0.07151822, 0.0749829, 0.08325202, 0.09050068, 0.09703824, 0.1121987, 0.1269435, 0.1417066, 0.181135, 0.2205384, 0.259907, 0.3648328, 0.4696367, 0.5742969, 0.8533503, 1.132049, 1.410568", \
                        "0.07766527, 0.08266522, 0.08724021, 0.09147969, 0.1015748, 0.1103919, 0.1183148, 0.136575, 0.1520209, 0.1666711, 0.2058893, 0.2451488, 0.2844125, 0.3892037, 0.493834, 0.598465, 0.8775369, 1.156295, 1.434878", \
                        "0.09011702, 0.09590762, 0.1012114, 0.1061283, 0.1178332, 0.1280482, 0.1372114, 0.1582598, 0.1760961, 0.1918529, 0.2308929, 0.2700269, 0.3091967, 0.4138211, 0.5184262, 0.6228996, 0.9019058, 1.180678, 1.459284", \
                        "0.1016179, 0.108093, 0.1140365, 0.1195517, 0.1326992, 0.1441756, 0.1544671, 0.1780736, 0.1980196, 0.2156134, 0.2560387, 0.2950609, 0.334146, 0.4386207, 0.5431283, 0.6475626, 0.9264117, 1.20517, 1.483792", \
                        "0.1259652, 0.1337217, 0.1408781, 0.1475458, 0.1635151, 0.1775088, 0.1900781, 0.2189056, 0.243208, 0.2645716, 0.3127123, 0.3531123, 0.3920216, 0.496171, 0.6004628, 0.7048067, 0.9833891, 1.261931, 1.540513", \
                        "0.1485439, 0.1572995, 0.165415, 0.1730045, 0.1912763, 0.2073705, 0.2218702, 0.2552118, 0.2833404, 0.3080473, 0.3635551, 0.4097308, 0.4502043, 0.5540554, 0.658153, 0.7623557, 1.04072, 1.319139, 1.597532", \
                        "0.1700778, 0.1796553, 0.1885613, 0.1969156, 0.2171196, 0.2350081, 0.2511799, 0.2884982, 0.3200503, 0.3477752, 0.4100047, 0.4616237, 0.5067158, 0.612151, 0.7160578, 0.8201183, 1.098306, 1.376539, 1.654892", \
                        "0.2173668, 0.2284394, 0.2387829, 0.2485287, 0.2722703, 0.2934854, 0.3128069, 0.3577826, 0.3960919, 0.4298667, 0.5057572, 0.5685945, 0.623292, 0.7454375, 0.8500689, 0.953809, 1.231427, 1.50943, 1.787454", \
                        "0.2626857, 0.2749311, 0.2863984, 0.2972308, 0.3237255, 0.3475444, 0.3693496, 0.4204954, 0.4643968, 0.5032693, 0.590931, 0.663607, 0.7268118, 0.8674993, 0.9837823, 1.088005, 1.365052, 1.642668, 1.920494", \
                        "0.3067948, 0.3200201, 0.3324254, 0.344159, 0.372944, 0.398916, 0.4227846, 0.4790825, 0.527732, 0.5710113, 0.6690358, 0.7505174, 0.8214158, 0.9790212, 1.108865, 1.221974, 1.499056, 1.776309, 2.053878" \
                    );
                }
                fall_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.003312015, 0.003679186, 0.004075387, 0.004492518, 0.00567323, 0.006916842, 0.008237091, 0.01183163, 0.01542616, 0.01901955, 0.02861598, 0.03821409, 0.0478083, 0.07342779, 0.09904778, 0.1246677, 0.1930826, 0.261496, 0.3299115", \
                        "0.004190051, 0.00464836, 0.005004682, 0.005340331, 0.006346861, 0.007451362, 0.008616883, 0.01191698, 0.0154263, 0.01902021, 0.0286157, 0.03821154, 0.04780785, 0.07342875, 0.09904968, 0.1246695, 0.1930835, 0.2614964, 0.3299115", \
                        "0.004855421, 0.005365037, 0.005840875, 0.006288897, 0.007285319, 0.008254907, 0.009308275, 0.01236592, 0.01564329, 0.01906057, 0.02861643, 0.03821119, 0.04780708, 0.07343176, 0.09904985, 0.1246715, 0.1930848, 0.2614977, 0.3299127", \
                        "0.005499598, 0.006055584, 0.006572997, 0.007060878, 0.008249465, 0.009248904, 0.01019241, 0.01302003, 0.01611455, 0.01937556, 0.0286168, 0.03821179, 0.04780752, 0.07342922, 0.0990539, 0.124674, 0.1930857, 0.2614971, 0.3299129", \
                        "0.006911556, 0.007562185, 0.008165076, 0.008732037, 0.01010993, 0.01134451, 0.01247466, 0.0150633, 0.01776583, 0.02069622, 0.02919566, 0.03830138, 0.04780791, 0.07342782, 0.09905227, 0.1246815, 0.1930892, 0.2614979, 0.3299153", \
                        "0.008235431, 0.008971893, 0.009652353, 0.01028862, 0.0118321, 0.0132117, 0.01447281, 0.017441, 0.01995819, 0.02258479, 0.03043049, 0.03901195, 0.04805154, 0.07342999, 0.09905288, 0.1246711, 0.1930987, 0.2615038, 0.3299179", \
                        "0.00948638, 0.01030428, 0.0110566, 0.01175818, 0.01345279, 0.01496267, 0.01634116, 0.01958222, 0.02239253, 0.02486723, 0.03210383, 0.04020101, 0.04882721, 0.07343189, 0.09905032, 0.1246725, 0.1930987, 0.2615102, 0.3299233", \
                        "0.01216382, 0.01315306, 0.01405696, 0.01489612, 0.01690714, 0.01868647, 0.02030544, 0.02409712, 0.02737572, 0.03031301, 0.03709859, 0.04418088, 0.05194654, 0.07468158, 0.09918241, 0.1246741, 0.1930933, 0.261525, 0.3299369", \
                        "0.01463769, 0.01578038, 0.01682057, 0.01778318, 0.02007994, 0.0221003, 0.02393091, 0.02820382, 0.03189038, 0.03518866, 0.04278039, 0.04933541, 0.05632923, 0.0773928, 0.1005539, 0.1249822, 0.1930884, 0.2615138, 0.3299292", \
                        "0.01697137, 0.01825233, 0.01941689, 0.0204928, 0.02305122, 0.02529239, 0.02731711, 0.03202766, 0.03608139, 0.03970312, 0.04802783, 0.05511812, 0.06157429, 0.08111016, 0.1030403, 0.1264258, 0.1930945, 0.261503, 0.3299338", \
                        "0.02198957, 0.02355383, 0.02497123, 0.02627731, 0.02937055, 0.03206612, 0.03449125, 0.0401013, 0.04490144, 0.04917846, 0.05898133, 0.06730394, 0.07469108, 0.09225018, 0.1116398, 0.1328686, 0.1948885, 0.2615182, 0.3299261", \
                        "0.02666608, 0.0284792, 0.03011805, 0.03162633, 0.03518849, 0.03828535, 0.04106176, 0.04746217, 0.05292104, 0.05776828, 0.06885727, 0.07825096, 0.08657559, 0.1055825, 0.1229628, 0.1422611, 0.2001127, 0.2634263, 0.3300092", \
                        "0.03110693, 0.03314547, 0.03498667, 0.03667757, 0.04066413, 0.04412208, 0.04721857, 0.05433823, 0.06038992, 0.06575608, 0.07800376, 0.08835975, 0.09752212, 0.1184017, 0.1360961, 0.1536832, 0.2077228, 0.2679765, 0.3319789", \
                        "0.0407218, 0.04322234, 0.0454759, 0.04754451, 0.05240554, 0.05660197, 0.06034864, 0.06893003, 0.07618956, 0.0826129, 0.09720596, 0.109509, 0.1203629, 0.1450292, 0.1658483, 0.1842835, 0.2313883, 0.2853669, 0.3440356", \
                        "0.04973079, 0.0526391, 0.05526176, 0.05766228, 0.06329957, 0.06815566, 0.07247597, 0.08234385, 0.09066487, 0.0980093, 0.1146564, 0.1286474, 0.1409791, 0.1689332, 0.1924628, 0.2132497, 0.2607999, 0.3092359, 0.3631652", \
                        "0.05830923, 0.06158734, 0.06454357, 0.06725414, 0.07360744, 0.0790652, 0.08391565, 0.09495203, 0.104241, 0.1124171, 0.1309091, 0.1464192, 0.1600782, 0.1909893, 0.2169549, 0.239856, 0.2919494, 0.3375481, 0.3871514", \
                        "0.07694468, 0.08097402, 0.0846174, 0.08796245, 0.09579797, 0.1025168, 0.1084682, 0.1219456, 0.1332137, 0.1430931, 0.1653467, 0.1839469, 0.200274, 0.2371389, 0.2680107, 0.2951973, 0.3567768, 0.4086817, 0.454742", \
                        "0.09450301, 0.09917261, 0.1034135, 0.1073119, 0.1164666, 0.1243125, 0.131262, 0.146935, 0.1599863, 0.1713849, 0.1969627, 0.2182539, 0.236912, 0.2789404, 0.3140788, 0.3449639, 0.4147658, 0.4734492, 0.525281", \
                        "0.111355, 0.1165709, 0.1213317, 0.1257222, 0.1360735, 0.1449543, 0.1528191, 0.1705373, 0.1852309, 0.1980341, 0.2266392, 0.2503797, 0.2711398, 0.3178152, 0.3567639, 0.3909592, 0.4681887, 0.5329141, 0.5900086" \
                    );
                }
                receiver_capacitance1_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002580304, 0.002583592, 0.002590117, 0.002592624, 0.002603445, 0.002611293, 0.002620371, 0.002639852, 0.002654163, 0.002664947, 0.00268361, 0.002694507, 0.002701593, 0.002712177, 0.002717598, 0.002720887, 0.002725508, 0.002727757, 0.002729088", \
                        "0.002622595, 0.002626474, 0.002629566, 0.002632553, 0.002639169, 0.002645274, 0.002647645, 0.002660614, 0.002670711, 0.002678717, 0.002693483, 0.00270266, 0.002708854, 0.002718438, 0.002723502, 0.002726625, 0.002731077, 0.002733271, 0.002734577", \
                        "0.002648757, 0.00265158, 0.0026541, 0.002656362, 0.002661456, 0.002665681, 0.00266934, 0.002674659, 0.002682153, 0.002688287, 0.002700153, 0.002707926, 0.002713352, 0.002722033, 0.002726759, 0.00272972, 0.002734003, 0.00273614, 0.00273742", \
                        "0.002666275, 0.002668533, 0.00267056, 0.00267239, 0.00267651, 0.00267961, 0.002682572, 0.002686724, 0.002690636, 0.002695484, 0.002705186, 0.002711821, 0.002716593, 0.002724468, 0.002728878, 0.002731686, 0.002735803, 0.002737884, 0.002739138", \
                        "0.002691089, 0.002692582, 0.002693933, 0.002695146, 0.00269791, 0.002700146, 0.002701787, 0.002705689, 0.002707343, 0.002706924, 0.002714863, 0.00271818, 0.002721788, 0.00272813, 0.002731901, 0.002734384, 0.002743959, 0.002740099, 0.002741293", \
                        "0.002705653, 0.002706703, 0.002707663, 0.002709222, 0.002710552, 0.002712167, 0.002713495, 0.002716133, 0.002718094, 0.002719123, 0.00271904, 0.00272259, 0.002725387, 0.002730557, 0.002733796, 0.002735999, 0.002739436, 0.002741269, 0.002742407", \
                        "0.002715379, 0.002716147, 0.002716854, 0.002717507, 0.002719018, 0.002720258, 0.0027213, 0.002723098, 0.002724825, 0.002725809, 0.002727361, 0.002725902, 0.002728123, 0.002741556, 0.002735189, 0.002737146, 0.00274029, 0.002742011, 0.002743094", \
                        "0.002729112, 0.002729505, 0.002729882, 0.002730235, 0.002731067, 0.002731774, 0.002732372, 0.002733591, 0.002735802, 0.002734608, 0.002734683, 0.002734435, 0.002732569, 0.002735853, 0.002737475, 0.002738981, 0.002741554, 0.002743044, 0.00274401", \
                        "0.002737167, 0.002737352, 0.002737534, 0.00273772, 0.002738191, 0.002738599, 0.002738954, 0.002739677, 0.00274014, 0.002740342, 0.002741089, 0.002740535, 0.002740798, 0.00273757, 0.002739088, 0.002740264, 0.002742383, 0.002745318, 0.002744537", \
                        "0.002742517, 0.002742587, 0.002742663, 0.002742745, 0.002742971, 0.002743195, 0.002743395, 0.002743826, 0.002745362, 0.002744209, 0.002744092, 0.002744385, 0.002744195, 0.002739161, 0.002740322, 0.002741253, 0.002743008, 0.002744129, 0.002744901", \
                        "0.002750002, 0.002750305, 0.002749897, 0.002749858, 0.002749793, 0.002749762, 0.002749758, 0.002749777, 0.002749784, 0.002749816, 0.00274954, 0.002749489, 0.002749156, 0.002747199, 0.002742339, 0.002742903, 0.002744063, 0.002744878, 0.002745474", \
                        "0.002754324, 0.00275421, 0.00275411, 0.002754022, 0.002753827, 0.00275368, 0.002753562, 0.002753357, 0.002753208, 0.002753076, 0.002752693, 0.002752371, 0.002751928, 0.002750431, 0.00275004, 0.002743854, 0.002744831, 0.002745425, 0.002745886", \
                        "0.00275716, 0.002757022, 0.002756898, 0.002756785, 0.002756526, 0.002756316, 0.00275614, 0.002756124, 0.002755556, 0.002755372, 0.002754927, 0.00275461, 0.002754066, 0.002752796, 0.002751732, 0.002746672, 0.002745433, 0.002745866, 0.00274622", \
                        "0.00276107, 0.002760917, 0.002760776, 0.002760805, 0.002760334, 0.002760069, 0.002759838, 0.002759345, 0.002758964, 0.002758687, 0.002758076, 0.002757674, 0.0027573, 0.002757951, 0.002755139, 0.002754656, 0.002748672, 0.002746645, 0.002746829", \
                        "0.002763446, 0.002763294, 0.002763145, 0.00276301, 0.002762673, 0.002762376, 0.002762111, 0.0027615, 0.00276106, 0.002760726, 0.002760014, 0.002759498, 0.00275914, 0.002758114, 0.002757456, 0.002756463, 0.002751597, 0.002749552, 0.002747421", \
                        "0.002765224, 0.002765068, 0.00276492, 0.002764781, 0.002764442, 0.002764136, 0.002763862, 0.002763242, 0.002762741, 0.002762312, 0.002761417, 0.002760889, 0.002760442, 0.002759476, 0.002758792, 0.002757829, 0.002755952, 0.002751376, 0.002750036", \
                        "0.002767694, 0.002767751, 0.002767428, 0.002767303, 0.002766991, 0.002766706, 0.002766443, 0.002765832, 0.002765319, 0.002764875, 0.002763962, 0.002763248, 0.002762732, 0.002761572, 0.002760833, 0.002760381, 0.002758722, 0.002757147, 0.002754108", \
                        "0.002769076, 0.002769003, 0.002768845, 0.002768734, 0.002768458, 0.002768201, 0.002767969, 0.002767394, 0.002766904, 0.002766485, 0.002765545, 0.002764849, 0.002764276, 0.002763163, 0.002762264, 0.00276167, 0.002760246, 0.002756907, 0.002758908", \
                        "0.00276996, 0.002769856, 0.002769756, 0.002769658, 0.002769412, 0.002769181, 0.002768964, 0.002768442, 0.00276798, 0.002767584, 0.00276669, 0.002765959, 0.002765376, 0.002764261, 0.002763447, 0.00276272, 0.002761304, 0.002760167, 0.002759603" \
                    );
                }
                receiver_capacitance1_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.002209547, 0.002253353, 0.002290831, 0.002322935, 0.002389102, 0.002434402, 0.002467518, 0.00252312, 0.002551785, 0.002570181, 0.002595365, 0.002606282, 0.002613997, 0.002624506, 0.002629475, 0.002632368, 0.002636284, 0.002638133, 0.002639208", \
                        "0.002286122, 0.002316918, 0.002344553, 0.002369096, 0.002421681, 0.002460004, 0.002488609, 0.002537175, 0.002564575, 0.002581781, 0.002605867, 0.002616886, 0.002621696, 0.002631738, 0.002636499, 0.002639274, 0.002643035, 0.002644811, 0.002645846", \
                        "0.002349368, 0.002370507, 0.002390522, 0.002408993, 0.002450469, 0.002482148, 0.002506511, 0.002549219, 0.002574051, 0.002589921, 0.002612671, 0.00262356, 0.002629565, 0.002635661, 0.002640209, 0.002642864, 0.00264647, 0.002648175, 0.002649169", \
                        "0.002402786, 0.002416664, 0.002430679, 0.002444218, 0.002476299, 0.002502103, 0.002522596, 0.002559742, 0.002582019, 0.002596522, 0.002617741, 0.002628111, 0.002634097, 0.002641157, 0.002642561, 0.002645097, 0.002648549, 0.002650185, 0.002651139", \
                        "0.002500689, 0.002502945, 0.002507073, 0.002512232, 0.002527572, 0.002542275, 0.00255515, 0.002580848, 0.002597588, 0.002609009, 0.00262649, 0.002635322, 0.002640489, 0.002646919, 0.002648641, 0.002648168, 0.002656913, 0.002652747, 0.002653612", \
                        "0.002575168, 0.002569864, 0.002567398, 0.002566813, 0.002570128, 0.002576379, 0.002583181, 0.00259922, 0.002611025, 0.002619591, 0.002633468, 0.002640849, 0.002645864, 0.002650877, 0.002653576, 0.002656754, 0.002652875, 0.002654197, 0.002654973", \
                        "0.002633906, 0.00262342, 0.002616246, 0.002611554, 0.00260603, 0.002605768, 0.002607718, 0.002615669, 0.002623124, 0.002629102, 0.002639582, 0.002645536, 0.002649244, 0.002654327, 0.002655773, 0.002659807, 0.002654067, 0.002655236, 0.002655925", \
                        "0.002723946, 0.002708374, 0.002695978, 0.002686121, 0.002669315, 0.002659444, 0.002653894, 0.002647945, 0.002647392, 0.002648342, 0.002651893, 0.002654718, 0.002656712, 0.002659619, 0.00266102, 0.002664612, 0.002661435, 0.002657023, 0.002657515", \
                        "0.002784516, 0.002765992, 0.002751721, 0.002739986, 0.002716674, 0.002700817, 0.002690038, 0.002673684, 0.002667678, 0.002664818, 0.002662665, 0.002662724, 0.002663159, 0.002664187, 0.002664551, 0.002664857, 0.002664416, 0.002662592, 0.002658725", \
                        "0.002833335, 0.00280961, 0.002792154, 0.002778552, 0.002752722, 0.002734843, 0.00272159, 0.002699079, 0.002687331, 0.002680473, 0.002672998, 0.002670605, 0.002668983, 0.002668075, 0.002667723, 0.002667554, 0.00266672, 0.002665301, 0.002664124", \
                        "0.002931226, 0.0028954, 0.002868933, 0.002848718, 0.002811735, 0.002788506, 0.002772158, 0.002743918, 0.002726361, 0.002714518, 0.00269695, 0.002688469, 0.002684438, 0.002677507, 0.002675036, 0.002673542, 0.00267099, 0.002669676, 0.002668228", \
                        "0.003016398, 0.002970519, 0.002936242, 0.002909665, 0.002861085, 0.002830759, 0.002809507, 0.002775134, 0.0027548, 0.002740645, 0.002717513, 0.002705081, 0.002697501, 0.002686937, 0.002682169, 0.00267986, 0.002675249, 0.002673142, 0.002671506", \
                        "0.003091973, 0.003038099, 0.002997254, 0.002965256, 0.002906201, 0.002868741, 0.002842819, 0.002800955, 0.002777189, 0.002761317, 0.002734988, 0.002719733, 0.002710091, 0.002695753, 0.002688938, 0.002684784, 0.0026792, 0.002676283, 0.002674369", \
                        "0.003237459, 0.003171571, 0.003119814, 0.003078262, 0.002999437, 0.002948252, 0.00291215, 0.002853452, 0.002820476, 0.002799093, 0.002765989, 0.002747124, 0.002734304, 0.002713974, 0.002703156, 0.002696609, 0.002687245, 0.002682652, 0.002679756", \
                        "0.003351597, 0.003280354, 0.00322237, 0.00317464, 0.003081415, 0.003019086, 0.002974596, 0.002900951, 0.002859115, 0.002831987, 0.002790852, 0.002768498, 0.002753709, 0.002729627, 0.00271601, 0.002707349, 0.002694799, 0.002688425, 0.002684663", \
                        "0.003442177, 0.003369799, 0.003308955, 0.003257608, 0.003154375, 0.003083377, 0.00303184, 0.002945161, 0.002895181, 0.002862614, 0.002813263, 0.002786942, 0.002769957, 0.002743133, 0.002727511, 0.002717278, 0.002701795, 0.002694064, 0.002689212", \
                        "0.003578319, 0.00352783, 0.003463482, 0.003409234, 0.003294895, 0.003211188, 0.00314814, 0.003037392, 0.002971488, 0.002927748, 0.002860554, 0.002824802, 0.00280234, 0.002768577, 0.002749742, 0.002737003, 0.00271726, 0.002705797, 0.002700167", \
                        "0.003601848, 0.003594364, 0.003571859, 0.003527587, 0.003405307, 0.003316055, 0.003246132, 0.003118884, 0.003040334, 0.002987226, 0.00290425, 0.002859587, 0.002831522, 0.002790056, 0.002767938, 0.002753377, 0.002729885, 0.00271661, 0.002708033", \
                        "0.00360466, 0.00360372, 0.00360031, 0.003590022, 0.003497805, 0.003402924, 0.003329887, 0.003191426, 0.003103067, 0.003042153, 0.002945309, 0.002892459, 0.002859037, 0.00280975, 0.002784038, 0.002767583, 0.002741454, 0.002726371, 0.002716469" \
                    );
                }
                receiver_capacitance2_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002557512, 0.002561397, 0.002564387, 0.002566749, 0.002569616, 0.00256927, 0.00256922, 0.002566949, 0.002564073, 0.002561483, 0.002556448, 0.002553301, 0.002551208, 0.002548043, 0.002546409, 0.002545416, 0.002544013, 0.002543326, 0.002542917", \
                        "0.002605418, 0.002600367, 0.002596727, 0.002593933, 0.002588905, 0.002584771, 0.002580345, 0.002574384, 0.002569887, 0.002566353, 0.002559894, 0.002555924, 0.002553265, 0.002549201, 0.002547076, 0.002545774, 0.002543924, 0.002543015, 0.002542473", \
                        "0.002657231, 0.002643344, 0.002633245, 0.002625535, 0.002611576, 0.002602632, 0.002596165, 0.002583831, 0.002577088, 0.00257226, 0.002564001, 0.002559091, 0.002555832, 0.002550843, 0.002548226, 0.002546613, 0.00254432, 0.00254319, 0.002542517", \
                        "0.002712038, 0.002688935, 0.002672154, 0.002659375, 0.002636473, 0.002622435, 0.002612318, 0.002597533, 0.002585183, 0.002578827, 0.00256847, 0.002562523, 0.002558624, 0.002552683, 0.002549566, 0.002547648, 0.002544914, 0.002543565, 0.00254276", \
                        "0.002844235, 0.002799642, 0.002767216, 0.002742537, 0.002698431, 0.002671324, 0.002653074, 0.002623531, 0.002608112, 0.002595604, 0.002584297, 0.002571047, 0.002565513, 0.002557251, 0.002552991, 0.00255037, 0.002549349, 0.002544783, 0.002543681", \
                        "0.002974805, 0.002910734, 0.002863643, 0.002827602, 0.002762902, 0.002723049, 0.002695964, 0.002653206, 0.002629685, 0.002615023, 0.002591683, 0.002580149, 0.002572917, 0.002562253, 0.002556753, 0.002553384, 0.002548587, 0.00254622, 0.00254481", \
                        "0.003097496, 0.003017684, 0.002957813, 0.002911474, 0.002827463, 0.002775333, 0.002739794, 0.002683896, 0.002652965, 0.002633587, 0.002604764, 0.002589491, 0.002580436, 0.002569088, 0.00256056, 0.002556461, 0.002550632, 0.002547751, 0.002546032", \
                        "0.003342633, 0.003242014, 0.003158471, 0.003093194, 0.002971689, 0.002894056, 0.002840406, 0.002754792, 0.002707875, 0.002678633, 0.002635769, 0.00261386, 0.002598218, 0.002579165, 0.002569402, 0.002563584, 0.002555356, 0.002551301, 0.002548881", \
                        "0.003492686, 0.003422132, 0.003341953, 0.003262999, 0.00310595, 0.003007237, 0.002937834, 0.002825229, 0.002762895, 0.002723417, 0.002664791, 0.002635589, 0.002616947, 0.002590961, 0.002578343, 0.002570755, 0.002560094, 0.002555153, 0.002551748", \
                        "0.003559049, 0.003522002, 0.003470631, 0.003408849, 0.003237018, 0.003113899, 0.003030713, 0.002893965, 0.002817076, 0.002767991, 0.002695638, 0.00265812, 0.002635433, 0.002603042, 0.00258738, 0.002577999, 0.002564869, 0.002558452, 0.002554634", \
                        "0.003598202, 0.003592451, 0.003581347, 0.003563269, 0.00347796, 0.003356715, 0.003237524, 0.003043871, 0.002937587, 0.002868245, 0.002764425, 0.002710611, 0.002677874, 0.002632267, 0.002608243, 0.002594676, 0.002575803, 0.002566633, 0.002561193", \
                        "0.003604417, 0.00360368, 0.00360182, 0.00359798, 0.003571081, 0.003512226, 0.003425906, 0.003187445, 0.00305091, 0.002964219, 0.002831875, 0.002762611, 0.002720171, 0.002660095, 0.002629438, 0.002612187, 0.002586746, 0.002574799, 0.002567728", \
                        "0.003606571, 0.003606514, 0.003606256, 0.003605553, 0.003598328, 0.003575875, 0.003531903, 0.003337109, 0.003160679, 0.00305527, 0.002897277, 0.002813294, 0.002761564, 0.002687586, 0.002650832, 0.002629063, 0.002597667, 0.00258294, 0.002574232", \
                        "0.003608774, 0.003608856, 0.003608927, 0.003608981, 0.003608843, 0.003607188, 0.003601366, 0.003542458, 0.003414751, 0.003268729, 0.003039944, 0.002926041, 0.002854256, 0.002750486, 0.00269818, 0.002666471, 0.002623047, 0.0026016, 0.002589125", \
                        "0.003609611, 0.003609712, 0.003609813, 0.003609901, 0.003610109, 0.003610179, 0.003609708, 0.00359731, 0.00354803, 0.003455515, 0.003178044, 0.003032298, 0.002943083, 0.002811482, 0.002744512, 0.002704394, 0.002647889, 0.002620285, 0.002603989", \
                        "0.003609824, 0.003609939, 0.003610047, 0.003610148, 0.003610394, 0.003610607, 0.003610738, 0.003608699, 0.00359343, 0.003551287, 0.003326865, 0.003134573, 0.003027649, 0.002871029, 0.002790302, 0.002741552, 0.002672723, 0.002639143, 0.002618715", \
                        "0.003609921, 0.003610026, 0.003610128, 0.003610226, 0.003610471, 0.003610695, 0.003610901, 0.003611329, 0.003610894, 0.00360664, 0.003540042, 0.003384143, 0.003221876, 0.003001338, 0.002892086, 0.002824704, 0.00272812, 0.002680874, 0.002652708", \
                        "0.003609904, 0.003609997, 0.003610087, 0.003610175, 0.003610397, 0.003610605, 0.003610797, 0.003611258, 0.003611615, 0.003611548, 0.00359794, 0.003533507, 0.003414995, 0.00312422, 0.0029884, 0.002904285, 0.002782509, 0.002721782, 0.002685468", \
                        "0.00360987, 0.003609952, 0.003610033, 0.003610111, 0.003610311, 0.0036105, 0.003610678, 0.003611109, 0.003611489, 0.00361178, 0.003609765, 0.003588776, 0.003529288, 0.003257292, 0.003079892, 0.002980708, 0.002835565, 0.002762274, 0.002718365" \
                    );
                }
                receiver_capacitance2_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.003512212, 0.003374385, 0.003270135, 0.003188403, 0.003037556, 0.002942415, 0.002877218, 0.002774773, 0.00272016, 0.002686475, 0.00263896, 0.002613896, 0.002600237, 0.002581555, 0.002572674, 0.002567488, 0.002560436, 0.002557096, 0.002555148", \
                        "0.003843096, 0.003685383, 0.003533233, 0.003413678, 0.003211637, 0.003085693, 0.002998704, 0.002860536, 0.002785906, 0.002739464, 0.002673168, 0.002640663, 0.00261907, 0.002592353, 0.002579577, 0.00257209, 0.002561881, 0.002557031, 0.002554197", \
                        "0.003941017, 0.00387279, 0.00378152, 0.003672873, 0.003391169, 0.003223629, 0.003116175, 0.002945169, 0.002851784, 0.002793227, 0.002708737, 0.002666674, 0.002641596, 0.00260532, 0.00258868, 0.002578904, 0.002565544, 0.002559186, 0.002555468", \
                        "0.003928831, 0.003902276, 0.003863785, 0.00381075, 0.003604534, 0.003381352, 0.003233152, 0.003027999, 0.002916882, 0.002846745, 0.002744742, 0.00269361, 0.002662836, 0.00262009, 0.002598605, 0.002586557, 0.002570067, 0.002562209, 0.002557608", \
                        "0.003851781, 0.003848972, 0.003843439, 0.003835111, 0.003792397, 0.003704607, 0.003571157, 0.003222609, 0.00306333, 0.00296785, 0.002827596, 0.002756484, 0.00271349, 0.00265333, 0.00262459, 0.00260556, 0.002583686, 0.002570575, 0.002563948", \
                        "0.003784812, 0.003790027, 0.00379235, 0.003792683, 0.00378628, 0.003766586, 0.003724466, 0.003481445, 0.003221103, 0.003086538, 0.002909051, 0.002818731, 0.002763846, 0.002686593, 0.002648266, 0.002625535, 0.002594369, 0.002579631, 0.002570985", \
                        "0.003730611, 0.003741123, 0.003748147, 0.003752772, 0.003757873, 0.003755974, 0.003746155, 0.003645675, 0.003429794, 0.003222343, 0.002988978, 0.00288012, 0.002813649, 0.002719405, 0.002673713, 0.002645204, 0.002607065, 0.002588921, 0.002578267", \
                        "0.003646375, 0.003661909, 0.003674267, 0.00368409, 0.003700807, 0.00371057, 0.003716018, 0.003714954, 0.003674403, 0.003570003, 0.003187207, 0.003018633, 0.002926392, 0.002795272, 0.002730152, 0.002691309, 0.002637258, 0.002610634, 0.002595388", \
                        "0.003588884, 0.003607377, 0.003621621, 0.003633331, 0.003656578, 0.003672373, 0.003683088, 0.003698904, 0.003699675, 0.003679247, 0.003452039, 0.003170504, 0.003037041, 0.002869432, 0.002786503, 0.002736494, 0.002666979, 0.002634134, 0.002612713", \
                        "0.003541998, 0.003565697, 0.003583128, 0.00359671, 0.003622486, 0.003640315, 0.003653519, 0.003675892, 0.003686971, 0.003689557, 0.003609279, 0.003375847, 0.003160845, 0.002942421, 0.002841905, 0.002781271, 0.002696543, 0.002655751, 0.002631433", \
                        "0.003446568, 0.003482372, 0.003508821, 0.003529136, 0.00356596, 0.003589152, 0.003605465, 0.00363362, 0.003651097, 0.003662807, 0.00367425, 0.003633584, 0.003508123, 0.003113703, 0.002965685, 0.002881607, 0.002763617, 0.00270554, 0.002671368", \
                        "0.003362719, 0.00340858, 0.003442841, 0.003469404, 0.003517948, 0.003548424, 0.003569466, 0.003603769, 0.003624042, 0.003638139, 0.003660804, 0.003666657, 0.00364128, 0.003354053, 0.003091716, 0.002979146, 0.002828704, 0.002754669, 0.002710669", \
                        "0.003287969, 0.003341826, 0.003382656, 0.00341464, 0.003473664, 0.003511094, 0.003536991, 0.003578795, 0.003602507, 0.003618331, 0.003644526, 0.003658932, 0.003662109, 0.003541901, 0.003261305, 0.003079227, 0.002892534, 0.002802994, 0.002749448", \
                        "0.003143546, 0.003209419, 0.003261163, 0.003302703, 0.003381501, 0.003432757, 0.003468743, 0.003527391, 0.003560323, 0.003581667, 0.003614681, 0.003633461, 0.003646089, 0.003654162, 0.003578505, 0.003399187, 0.003038152, 0.002911974, 0.002837487", \
                        "0.003029982, 0.003101211, 0.003159183, 0.003206903, 0.003300103, 0.00336241, 0.003406881, 0.003480482, 0.00352228, 0.003549374, 0.00359043, 0.003612716, 0.003627443, 0.003650518, 0.003649212, 0.00359447, 0.003222504, 0.003019242, 0.002923295", \
                        "0.002939766, 0.003012131, 0.003072963, 0.003124301, 0.00322751, 0.003298488, 0.003350008, 0.003436669, 0.003486592, 0.003519128, 0.003568409, 0.00359467, 0.0036116, 0.003638241, 0.003651592, 0.003645805, 0.003436122, 0.003140992, 0.003008199", \
                        "0.002804085, 0.002854563, 0.002918901, 0.002973139, 0.003087457, 0.003171146, 0.003234326, 0.003344892, 0.003410766, 0.00345448, 0.003521615, 0.003557317, 0.003579734, 0.003613396, 0.003632123, 0.003644318, 0.003633242, 0.003487527, 0.003258375", \
                        "0.002780802, 0.002788275, 0.00281077, 0.002855034, 0.002977294, 0.00306653, 0.003136439, 0.003263655, 0.003342178, 0.003395263, 0.003478186, 0.003522805, 0.003550831, 0.003592209, 0.003614251, 0.003628735, 0.0036489, 0.003624133, 0.003512947", \
                        "0.002778146, 0.002779076, 0.002782477, 0.002792757, 0.002884955, 0.002979821, 0.003053033, 0.003191275, 0.00327961, 0.003340503, 0.003437298, 0.003490109, 0.003523496, 0.003572702, 0.003598348, 0.003614743, 0.003640441, 0.003647996, 0.003617661" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.01510541, 0.01802832, 0.02095114, 0.02387399, 0.03167453, 0.03947676, 0.04727651, 0.06809938, 0.08892135, 0.1097423, 0.1653412, 0.2209382, 0.2765363, 0.4249984, 0.573461, 0.7219227, 1.118365, 1.514801, 1.911247", \
                        "0.01510577, 0.01802893, 0.02095137, 0.02387328, 0.03167531, 0.03947637, 0.04727932, 0.06810182, 0.08892058, 0.1097443, 0.165341, 0.220939, 0.2765369, 0.4249986, 0.573461, 0.7219227, 1.118366, 1.514801, 1.911247", \
                        "0.01510548, 0.01802877, 0.02095126, 0.02387391, 0.03167472, 0.03947627, 0.04727599, 0.06810485, 0.08892457, 0.1097428, 0.1653434, 0.2209394, 0.2765378, 0.4249993, 0.5734614, 0.721923, 1.118366, 1.514801, 1.911247", \
                        "0.01510592, 0.01802868, 0.02095144, 0.02387366, 0.03167592, 0.03947637, 0.04727438, 0.06809975, 0.08892793, 0.1097481, 0.1653445, 0.2209411, 0.2765386, 0.4249998, 0.5734624, 0.7219235, 1.118366, 1.514801, 1.911247", \
                        "0.01570836, 0.01828081, 0.02096248, 0.0238735, 0.03167506, 0.03947598, 0.04727542, 0.0680993, 0.08892371, 0.1097514, 0.1653491, 0.2209452, 0.2765393, 0.4250018, 0.5734626, 0.7219233, 1.118366, 1.514801, 1.911247", \
                        "0.0172975, 0.01963362, 0.02208927, 0.02463788, 0.03177423, 0.03947624, 0.0472754, 0.06810139, 0.08892495, 0.1097477, 0.1653466, 0.2209469, 0.2765455, 0.4249996, 0.5734657, 0.7219251, 1.118368, 1.514802, 1.911247", \
                        "0.01924904, 0.02135881, 0.02361703, 0.02598834, 0.0327139, 0.03983867, 0.04727765, 0.06809832, 0.08892434, 0.1097475, 0.1653491, 0.2209563, 0.2765527, 0.4250071, 0.5734683, 0.7219257, 1.118369, 1.514803, 1.911247", \
                        "0.02424912, 0.02632044, 0.02814474, 0.03013748, 0.03600085, 0.04240255, 0.04917037, 0.06841941, 0.08892409, 0.1097479, 0.1653498, 0.2209473, 0.276565, 0.4250166, 0.5734646, 0.7219345, 1.118372, 1.514806, 1.911251", \
                        "0.02792025, 0.03060054, 0.03308361, 0.03525758, 0.0403364, 0.04609056, 0.0522916, 0.07027572, 0.08958368, 0.1097481, 0.1653478, 0.2209452, 0.2765517, 0.4250272, 0.573465, 0.7219383, 1.118378, 1.514803, 1.911254", \
                        "0.03141305, 0.03433587, 0.03702824, 0.03954628, 0.04535838, 0.05052719, 0.05621385, 0.0730401, 0.09140043, 0.1107323, 0.1653449, 0.2209507, 0.2765514, 0.4250452, 0.57349, 0.7219532, 1.118378, 1.514803, 1.911255", \
                        "0.03876038, 0.04225181, 0.04543352, 0.04838235, 0.05544622, 0.06171656, 0.06722243, 0.08172374, 0.0981392, 0.1157889, 0.1666925, 0.2209513, 0.2765492, 0.4250219, 0.5735322, 0.721959, 1.118409, 1.514826, 1.911252", \
                        "0.04526052, 0.04930623, 0.05297596, 0.05635552, 0.06437803, 0.0714106, 0.07779127, 0.09248876, 0.107235, 0.1234102, 0.1710452, 0.2226439, 0.2766401, 0.4250163, 0.5734932, 0.722027, 1.11842, 1.514818, 1.911285", \
                        "0.05108185, 0.05566574, 0.05980483, 0.06361185, 0.0725781, 0.08037755, 0.08739338, 0.1037835, 0.1178657, 0.1327462, 0.1774127, 0.2266093, 0.2785911, 0.4250057, 0.5734937, 0.7220162, 1.118467, 1.514812, 1.911306", \
                        "0.06267299, 0.06835407, 0.07350031, 0.07822338, 0.0892986, 0.09882387, 0.1072891, 0.1267086, 0.1433066, 0.1582437, 0.1972319, 0.2415, 0.2892502, 0.427017, 0.5734854, 0.7219499, 1.118486, 1.514894, 1.911268", \
                        "0.07262857, 0.07921366, 0.08521059, 0.09073882, 0.1037356, 0.1148872, 0.1247741, 0.1471789, 0.166033, 0.1827535, 0.2216091, 0.2617566, 0.3057906, 0.4354382, 0.5755602, 0.7219475, 1.118388, 1.514855, 1.911317", \
                        "0.08160427, 0.08892438, 0.09563878, 0.1018572, 0.1165603, 0.1292229, 0.1404325, 0.1657287, 0.186808, 0.2053533, 0.2477577, 0.2854787, 0.3262763, 0.4485269, 0.5827504, 0.7241354, 1.118403, 1.514962, 1.911411", \
                        "0.1002344, 0.1088121, 0.1167806, 0.1242389, 0.1421316, 0.1577617, 0.1716859, 0.2031509, 0.2291635, 0.2517495, 0.3022897, 0.3448279, 0.3828548, 0.4907701, 0.6127804, 0.7438062, 1.119764, 1.514871, 1.911345", \
                        "0.1173404, 0.1267936, 0.1356556, 0.1440091, 0.1643126, 0.1822805, 0.1984569, 0.2352938, 0.2658414, 0.2922876, 0.3508018, 0.3991695, 0.4417783, 0.5439432, 0.655516, 0.7773373, 1.133393, 1.516078, 1.911431", \
                        "0.1336424, 0.1437489, 0.1532825, 0.1623354, 0.1845027, 0.2043637, 0.2223771, 0.2638471, 0.298491, 0.3285275, 0.3946845, 0.4488028, 0.4959597, 0.6034598, 0.7066769, 0.8203266, 1.158158, 1.526073, 1.912202" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
