/* elt_inv_x1_perimeter_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x1_perimeter_tt") {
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
    lu_table_template ("del_16x18_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00300779, 0.00356533, 0.005054152, 0.006542975, 0.008031797, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.03603948, 0.04665575, 0.0678883, 0.1245862, 0.181284");
    }
    cell ("elt_inv_x1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (11 and 51 of 288), 12 x 13 (4 and 9 of 1056), 16 x 18 (0 and 0 of 2040) */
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00952062; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, +0.000% fall */
            capacitance : 0.003420506;
            fall_capacitance : 0.003420465;
            rise_capacitance : 0.003420506;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.181284;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* side states none; slowest at the reference point: cell_rise none fall, cell_fall none rise; largest receiver capacitance there: rise none, fall none */
                cell_fall ("del_16x18_inv_1") {
                    values ( \
                        "0.007450822, 0.008200162, 0.00880329, 0.01029255, 0.01101907, 0.01173842, 0.01363881, 0.01552166, 0.01739601, 0.0192522, 0.02424074, 0.02922022, 0.03916864, 0.0524428, 0.06571315, 0.09224938, 0.1631015, 0.2339509", \
                        "0.008702437, 0.009701808, 0.01057646, 0.01253773, 0.01338506, 0.01414662, 0.01604695, 0.01793225, 0.01980845, 0.02167927, 0.0266605, 0.03161207, 0.04156204, 0.05483747, 0.06810816, 0.09464556, 0.1654972, 0.2363482", \
                        "0.009547827, 0.0107588, 0.01181909, 0.0141909, 0.01521193, 0.01615781, 0.01841477, 0.02036438, 0.02223825, 0.02410779, 0.02908775, 0.03405838, 0.0439618, 0.05723645, 0.0705071, 0.09704356, 0.1678967, 0.2387465", \
                        "0.01069559, 0.01231074, 0.01372807, 0.01689691, 0.01825711, 0.01951313, 0.02249684, 0.02510389, 0.02745074, 0.02960589, 0.0347203, 0.03968159, 0.04960169, 0.06278217, 0.07604939, 0.1025809, 0.1734295, 0.2442781", \
                        "0.01121153, 0.01316168, 0.01487548, 0.01871264, 0.02035769, 0.02187636, 0.0254935, 0.02863122, 0.03144594, 0.03402511, 0.04009441, 0.04534451, 0.05524249, 0.06847076, 0.08160405, 0.1081281, 0.1789681, 0.2498129", \
                        "0.01118658, 0.01378002, 0.01606376, 0.02118178, 0.02337879, 0.0254049, 0.0301979, 0.03438586, 0.0381123, 0.04151474, 0.04948375, 0.05635629, 0.06808764, 0.08151358, 0.09471347, 0.1209568, 0.1917619, 0.2625913", \
                        "0.01017429, 0.01331601, 0.01607871, 0.02227346, 0.02493333, 0.02738342, 0.03318745, 0.03822226, 0.04271369, 0.04681106, 0.05642496, 0.06465746, 0.07866726, 0.09426809, 0.1077988, 0.1341745, 0.2045898, 0.2753922", \
                        "0.005835939, 0.01005473, 0.01375386, 0.02203959, 0.02559108, 0.02886738, 0.03661618, 0.04332192, 0.04930619, 0.05474822, 0.06743255, 0.07829015, 0.09675928, 0.1171509, 0.1346279, 0.1643046, 0.2347723, 0.3049858", \
                        "-0.0001332186, 0.005007588, 0.009514154, 0.01958755, 0.02390132, 0.02787749, 0.03726713, 0.04539042, 0.0526319, 0.05921969, 0.07454106, 0.08763912, 0.1097289, 0.13425, 0.1551299, 0.1904907, 0.2649292, 0.3353744", \
                        "-0.008218099, -0.002131369, 0.003204347, 0.01511177, 0.02020317, 0.0248929, 0.03597081, 0.04553688, 0.05406357, 0.06181451, 0.07981953, 0.09517246, 0.1210492, 0.1495577, 0.1740144, 0.215121, 0.2995577, 0.3700997", \
                        "-0.01716301, -0.01023025, -0.004151643, 0.009417516, 0.01522071, 0.02056138, 0.03316319, 0.04404486, 0.05372991, 0.06252609, 0.08296204, 0.1003747, 0.1296689, 0.1618778, 0.18946, 0.2357414, 0.3305574, 0.4049565", \
                        "-0.03675579, -0.02833287, -0.02093005, -0.004403738, 0.0026576, 0.009165876, 0.02450911, 0.03773844, 0.04951535, 0.06018025, 0.08495562, 0.1060312, 0.1414427, 0.1802814, 0.2132553, 0.2686584, 0.3821232, 0.4702825", \
                        "-0.06116193, -0.05125683, -0.04253981, -0.02304389, -0.01468907, -0.007007735, 0.01112307, 0.02676499, 0.04066787, 0.05327965, 0.08248617, 0.1073003, 0.1489265, 0.1944967, 0.233132, 0.2979162, 0.4300514, 0.5323798", \
                        "-0.08682052, -0.07562521, -0.06575358, -0.0436155, -0.0341172, -0.02537896, -0.004733169, 0.01308001, 0.02891082, 0.04325679, 0.07651362, 0.1047221, 0.1520036, 0.2036598, 0.2473962, 0.3206643, 0.4696425, 0.584749", \
                        "-0.1133591, -0.1010134, -0.09010893, -0.06558127, -0.0550467, -0.04533412, -0.02239136, -0.002573267, 0.01503126, 0.03098305, 0.06795497, 0.09934598, 0.1518126, 0.2091273, 0.2575963, 0.3386653, 0.5027136, 0.630028", \
                        "-0.1405554, -0.1271692, -0.1153195, -0.08860388, -0.07709237, -0.06649153, -0.04141398, -0.01974474, -0.0004841234, 0.01697745, 0.05745164, 0.09175453, 0.1491074, 0.2117334, 0.2646531, 0.353003, 0.5316056, 0.6698055" \
                    );
                }
                cell_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.02293569, 0.0265449, 0.03008607, 0.03931444, 0.04383464, 0.04830746, 0.06006593, 0.0716288, 0.08305652, 0.09438849, 0.1243499, 0.1540569, 0.2131098, 0.2916211, 0.3699691, 0.5264634, 0.9439459, 1.361268", \
                        "0.02551614, 0.02898457, 0.03241012, 0.04140824, 0.04584743, 0.05025932, 0.06193193, 0.07347363, 0.08491569, 0.09627991, 0.1263549, 0.1561741, 0.2154054, 0.2940751, 0.372527, 0.5291474, 0.9467721, 1.364155", \
                        "0.02837374, 0.03175823, 0.03511204, 0.04396323, 0.04834806, 0.05270817, 0.06427309, 0.07575084, 0.08716381, 0.09851706, 0.128612, 0.158478, 0.2178132, 0.2965945, 0.3751275, 0.5318532, 0.9496085, 1.367045", \
                        "0.0353219, 0.03857718, 0.04182803, 0.05046949, 0.05476993, 0.05905804, 0.0704637, 0.08181486, 0.09312628, 0.1044007, 0.1344078, 0.1642733, 0.2236858, 0.3026057, 0.3812609, 0.5381656, 0.9561689, 1.37372", \
                        "0.04208137, 0.04564435, 0.04881802, 0.05731507, 0.06156118, 0.06580292, 0.07710326, 0.08836976, 0.09961405, 0.110832, 0.1407011, 0.1704868, 0.2298801, 0.3088378, 0.3875513, 0.5445715, 0.962763, 1.380412", \
                        "0.05449403, 0.05934719, 0.06367599, 0.0735608, 0.07771517, 0.08187369, 0.09300593, 0.1041427, 0.1152799, 0.1264095, 0.1560847, 0.1857203, 0.2448586, 0.3237554, 0.402485, 0.5596096, 0.9780779, 1.3959", \
                        "0.06512375, 0.07095221, 0.07613317, 0.08793975, 0.09308694, 0.09788185, 0.1092623, 0.1203009, 0.1313596, 0.1424624, 0.1719677, 0.2014925, 0.2604959, 0.3391369, 0.4178277, 0.574939, 0.993527, 1.411464", \
                        "0.08594447, 0.09366458, 0.1005174, 0.1160743, 0.1228278, 0.1290886, 0.1440421, 0.1571672, 0.1690092, 0.1799594, 0.2092573, 0.2386046, 0.2973474, 0.3757825, 0.4541894, 0.6109551, 1.029531, 1.447584", \
                        "0.1039676, 0.1132095, 0.1214397, 0.1401517, 0.148268, 0.1557892, 0.1737236, 0.1893997, 0.2035036, 0.2164255, 0.2469821, 0.2761906, 0.3347271, 0.4129671, 0.491231, 0.6477573, 1.065909, 1.483967", \
                        "0.122929, 0.1335947, 0.1431404, 0.1649408, 0.1744221, 0.1832161, 0.2041642, 0.2224628, 0.2388892, 0.2539153, 0.2892222, 0.3197784, 0.3781036, 0.4561403, 0.5342601, 0.6906182, 1.108176, 1.526141", \
                        "0.1407445, 0.1525753, 0.1632219, 0.1876658, 0.1983377, 0.2082446, 0.2318836, 0.2525328, 0.2710643, 0.2879923, 0.3277099, 0.361975, 0.4216784, 0.4995394, 0.5775327, 0.7337073, 1.150996, 1.56849", \
                        "0.1743669, 0.188046, 0.2004477, 0.2292231, 0.2418853, 0.2536868, 0.281948, 0.3067047, 0.3289399, 0.3492616, 0.396854, 0.4377798, 0.5074069, 0.586718, 0.6644739, 0.8202937, 1.23707, 1.654115", \
                        "0.2111907, 0.2265175, 0.2404899, 0.2731881, 0.2876859, 0.3012487, 0.3339194, 0.36267, 0.3885703, 0.4122718, 0.4678226, 0.5155478, 0.596488, 0.686385, 0.7651071, 0.9205462, 1.336682, 1.753449", \
                        "0.2467705, 0.2634463, 0.2786901, 0.3145756, 0.3305846, 0.3456105, 0.3819655, 0.4141451, 0.4432147, 0.4698783, 0.5324789, 0.5863081, 0.6775152, 0.7785257, 0.8651195, 1.021097, 1.436684, 1.853115", \
                        "0.2815261, 0.2993447, 0.315689, 0.35428, 0.3715685, 0.387843, 0.4273651, 0.4625069, 0.4943662, 0.5236632, 0.5925974, 0.6519637, 0.7525909, 0.8639145, 0.9591164, 1.121889, 1.536895, 1.952957", \
                        "0.3156763, 0.3345189, 0.3518034, 0.3927739, 0.411183, 0.4285409, 0.4708433, 0.5086162, 0.5429475, 0.5745904, 0.6492848, 0.7137489, 0.8231391, 0.9440487, 1.047342, 1.222298, 1.637299, 2.053087" \
                    );
                }
                fall_transition ("del_16x18_inv_1") {
                    values ( \
                        "0.003254064, 0.003737915, 0.004276034, 0.005853226, 0.006686812, 0.007540068, 0.009954593, 0.01237874, 0.01480441, 0.01724113, 0.02370859, 0.03017732, 0.04311658, 0.06039449, 0.07767259, 0.112228, 0.2045006, 0.2967739", \
                        "0.00440791, 0.005076205, 0.005684083, 0.006972855, 0.007666832, 0.008396793, 0.01046354, 0.01264826, 0.01491677, 0.01724498, 0.02370719, 0.03019338, 0.04313499, 0.06040973, 0.07768322, 0.1122398, 0.2045108, 0.296784", \
                        "0.005363463, 0.006126633, 0.006820063, 0.008448738, 0.009150145, 0.00976015, 0.01156757, 0.01353749, 0.01561784, 0.01777783, 0.02382663, 0.03018392, 0.04315391, 0.06041587, 0.07769989, 0.1122471, 0.2045221, 0.2967946", \
                        "0.00740397, 0.00835611, 0.009215034, 0.0112192, 0.01211054, 0.01294961, 0.01498754, 0.01675594, 0.01844831, 0.0202639, 0.02553314, 0.03121404, 0.04332471, 0.0604743, 0.07774415, 0.1122875, 0.2045497, 0.2968147", \
                        "0.009270906, 0.01039113, 0.01139521, 0.01372239, 0.01474525, 0.01571744, 0.01804473, 0.02013711, 0.02203868, 0.02378727, 0.02837075, 0.03347025, 0.04464042, 0.06074794, 0.07778761, 0.1123309, 0.2045833, 0.2968493", \
                        "0.01313259, 0.0145935, 0.01588387, 0.01883142, 0.02012753, 0.02134026, 0.02426588, 0.02684534, 0.02921129, 0.03140593, 0.03662648, 0.04119362, 0.05048545, 0.06457694, 0.07984058, 0.1127249, 0.2046722, 0.2969063", \
                        "0.01662798, 0.01837501, 0.01991184, 0.02339957, 0.02492356, 0.02634215, 0.02975718, 0.03278325, 0.03553853, 0.03809104, 0.04411155, 0.04941652, 0.05861154, 0.07096551, 0.08478974, 0.115097, 0.2047546, 0.2969771", \
                        "0.02392898, 0.02622747, 0.02824176, 0.0327691, 0.03473366, 0.03655589, 0.0409172, 0.04476499, 0.04823414, 0.05144763, 0.05909284, 0.06577125, 0.07724879, 0.09033892, 0.101943, 0.1275376, 0.207968, 0.2972574", \
                        "0.03060979, 0.03336828, 0.03578953, 0.04120144, 0.0435305, 0.04569739, 0.0508557, 0.05537355, 0.05947237, 0.06323245, 0.07217908, 0.07997648, 0.09342429, 0.1085872, 0.1218613, 0.1453303, 0.2178302, 0.3009189", \
                        "0.03783089, 0.04107626, 0.04389943, 0.05020999, 0.05291222, 0.055424, 0.06137804, 0.06661255, 0.07130245, 0.07564991, 0.0858792, 0.09479279, 0.1101664, 0.1275436, 0.1425445, 0.1686096, 0.2341901, 0.3112412", \
                        "0.04468786, 0.04835787, 0.05156409, 0.05868088, 0.06173943, 0.06454863, 0.0712357, 0.0770922, 0.08236251, 0.08719265, 0.09856775, 0.1085105, 0.1256096, 0.1448804, 0.1614728, 0.1902669, 0.2542122, 0.3257264", \
                        "0.05763894, 0.06210125, 0.06597863, 0.07457625, 0.0782309, 0.08162874, 0.08961818, 0.09657674, 0.1027988, 0.1085473, 0.1220166, 0.1336988, 0.1537858, 0.1763714, 0.1959401, 0.2296368, 0.3005567, 0.3633198", \
                        "0.07167469, 0.07692642, 0.0815023, 0.09164298, 0.09594267, 0.09990993, 0.1092611, 0.117359, 0.124606, 0.131225, 0.1467566, 0.160236, 0.1832726, 0.2092193, 0.2316724, 0.270197, 0.3509893, 0.4160483", \
                        "0.08505908, 0.0910111, 0.09621838, 0.1077553, 0.1126534, 0.1171643, 0.1277581, 0.136895, 0.145033, 0.1525074, 0.1699494, 0.1849667, 0.2107173, 0.2396224, 0.2645976, 0.307421, 0.3970459, 0.4688275", \
                        "0.0979513, 0.1045405, 0.1103207, 0.1231644, 0.1285957, 0.1336388, 0.1454009, 0.15552, 0.1645503, 0.1727533, 0.1919004, 0.2084746, 0.2366455, 0.2682155, 0.2954673, 0.3421757, 0.4402859, 0.5178746", \
                        "0.1104821, 0.1176324, 0.1239374, 0.1379997, 0.1440001, 0.1494607, 0.1623593, 0.1734108, 0.1832537, 0.192218, 0.2130409, 0.2309421, 0.2614388, 0.2954556, 0.3248588, 0.3751522, 0.4806643, 0.5642474" \
                    );
                }
                receiver_capacitance1_fall ("del_16x18_inv_1") {
                    values ( \
                        "0.002782444, 0.002789137, 0.002794882, 0.002810276, 0.002817805, 0.002824711, 0.002840557, 0.00285332, 0.002863707, 0.002872263, 0.002888958, 0.002900061, 0.002913768, 0.002923853, 0.002929792, 0.002936459, 0.002943517, 0.002946264", \
                        "0.002848276, 0.002852303, 0.002855668, 0.002862413, 0.00286503, 0.002867108, 0.002875321, 0.002882655, 0.002888934, 0.002894361, 0.002905708, 0.002913869, 0.002924677, 0.002933173, 0.002938398, 0.002944463, 0.002960027, 0.002953767", \
                        "0.002880653, 0.002883492, 0.00288589, 0.002890635, 0.002892389, 0.002893816, 0.002896362, 0.002900054, 0.002904283, 0.00290801, 0.00291612, 0.002922277, 0.002930905, 0.002938089, 0.002942687, 0.002948197, 0.00295445, 0.002957006", \
                        "0.00291664, 0.002918217, 0.002919592, 0.002922353, 0.0029234, 0.002924275, 0.0029258, 0.002926599, 0.002927044, 0.002926999, 0.00293058, 0.002934157, 0.0029396, 0.002944609, 0.002948072, 0.002952507, 0.002957933, 0.002960273", \
                        "0.002934293, 0.002935287, 0.002936177, 0.002937965, 0.002938669, 0.002939272, 0.002940252, 0.002940794, 0.002941016, 0.002940975, 0.002940087, 0.002941287, 0.002945002, 0.002948633, 0.002951293, 0.002954898, 0.002959619, 0.002961762", \
                        "0.002954096, 0.002954404, 0.002954691, 0.002955355, 0.00295563, 0.002955869, 0.002956279, 0.002956518, 0.002956624, 0.002956621, 0.002956022, 0.002955045, 0.002952564, 0.00295434, 0.002958718, 0.002958223, 0.002961696, 0.002963451", \
                        "0.002963697, 0.002963732, 0.002964959, 0.002963963, 0.002964049, 0.002964125, 0.002964258, 0.002964331, 0.002964347, 0.002965838, 0.002963739, 0.00296297, 0.002961051, 0.002957927, 0.002958759, 0.002960332, 0.002962934, 0.002964376", \
                        "0.002974382, 0.0029742, 0.002974038, 0.002973746, 0.002973622, 0.002973506, 0.002973283, 0.002973087, 0.002972904, 0.002972726, 0.002972175, 0.002971604, 0.002970383, 0.002968311, 0.002966072, 0.00296333, 0.002964742, 0.002965671", \
                        "0.002979449, 0.002979208, 0.002979944, 0.00297854, 0.002979427, 0.002978159, 0.002977809, 0.002977509, 0.002977243, 0.002977, 0.00297644, 0.002978531, 0.002974977, 0.002973351, 0.002971721, 0.002968366, 0.002965916, 0.002966519", \
                        "0.002982847, 0.002982595, 0.002982361, 0.002981862, 0.002981638, 0.002981428, 0.002981005, 0.002980638, 0.002980312, 0.002980016, 0.002979396, 0.002978867, 0.002977942, 0.002976597, 0.0029753, 0.002972767, 0.002967066, 0.00296724", \
                        "0.002984987, 0.002984739, 0.002984506, 0.002983997, 0.002983766, 0.002983547, 0.002983097, 0.002982703, 0.002982349, 0.002982027, 0.002981381, 0.00298084, 0.002979927, 0.00297874, 0.002977648, 0.002975573, 0.002970553, 0.0029678", \
                        "0.002987944, 0.002987693, 0.002987459, 0.002986925, 0.00298668, 0.002986444, 0.002985945, 0.002985494, 0.00298508, 0.002984696, 0.002983958, 0.002983401, 0.002982501, 0.002981485, 0.002980606, 0.002979039, 0.002974791, 0.002971474", \
                        "0.002990066, 0.002989841, 0.002989626, 0.00298913, 0.002988899, 0.002988676, 0.002988188, 0.002987747, 0.002987339, 0.002986966, 0.002986202, 0.002985566, 0.002986512, 0.002983431, 0.002982577, 0.002981188, 0.002977616, 0.00297498", \
                        "0.002991393, 0.002991191, 0.002990997, 0.002990544, 0.00299033, 0.002990124, 0.002989663, 0.00298924, 0.00298885, 0.002988483, 0.002987728, 0.002987082, 0.002986013, 0.002987113, 0.002984126, 0.002982722, 0.002979613, 0.002982189", \
                        "0.002992302, 0.002992118, 0.00299194, 0.002991524, 0.002991326, 0.002991135, 0.002990702, 0.002990302, 0.002989928, 0.002989577, 0.002989728, 0.002988202, 0.002987127, 0.002986114, 0.00298529, 0.002983971, 0.002981104, 0.002982106", \
                        "0.002992962, 0.002992793, 0.002992629, 0.002992244, 0.002992061, 0.002991882, 0.002991476, 0.002991097, 0.002990741, 0.002990404, 0.002989689, 0.002989064, 0.002988002, 0.002987013, 0.002986208, 0.00298493, 0.002982295, 0.002982983" \
                    );
                }
                receiver_capacitance1_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.002334384, 0.002399416, 0.002451087, 0.002544938, 0.002576356, 0.002601241, 0.002647098, 0.002675474, 0.002694335, 0.002703863, 0.002727589, 0.002740942, 0.002755357, 0.002764768, 0.002769908, 0.002775364, 0.002780811, 0.002782847", \
                        "0.002451384, 0.002489788, 0.002523392, 0.00259088, 0.00261523, 0.002635126, 0.002673293, 0.002697928, 0.002714992, 0.002726921, 0.002746459, 0.002753343, 0.002766604, 0.002775331, 0.002780119, 0.002785217, 0.002797756, 0.002792233", \
                        "0.002541557, 0.00256225, 0.002582806, 0.002629201, 0.002647372, 0.002662737, 0.002693417, 0.002714054, 0.002728594, 0.00274184, 0.00275695, 0.002770356, 0.002772485, 0.002780492, 0.002784915, 0.002789647, 0.002794409, 0.002796198", \
                        "0.00269137, 0.002687681, 0.002688978, 0.002701239, 0.00270845, 0.00271539, 0.002731348, 0.00274359, 0.00275293, 0.002760154, 0.002772949, 0.002780425, 0.002788198, 0.002787233, 0.00279082, 0.002794716, 0.0027987, 0.002800212", \
                        "0.002793511, 0.002776251, 0.002766301, 0.002756851, 0.00275643, 0.002757232, 0.002762793, 0.002768111, 0.002772919, 0.002777039, 0.002785117, 0.002790273, 0.002796038, 0.002799333, 0.002794602, 0.002797685, 0.002800906, 0.002802147", \
                        "0.002927303, 0.002900362, 0.002881112, 0.002847379, 0.002836709, 0.002829484, 0.002818054, 0.002813255, 0.002810428, 0.002808984, 0.002807927, 0.002808208, 0.002809222, 0.002810016, 0.002810193, 0.002802579, 0.00280408, 0.002804708", \
                        "0.003015696, 0.002976363, 0.002950452, 0.002909494, 0.002895774, 0.002885144, 0.002863896, 0.002851157, 0.002842281, 0.002835864, 0.002827805, 0.002823574, 0.002820029, 0.002818181, 0.002817128, 0.002815444, 0.002806659, 0.002806629", \
                        "0.00318165, 0.003114985, 0.003070279, 0.00300138, 0.002979991, 0.002963791, 0.002934126, 0.002914837, 0.002900741, 0.002890007, 0.002870178, 0.002858056, 0.002845786, 0.00283697, 0.002832263, 0.002827102, 0.002820526, 0.002810427", \
                        "0.003316839, 0.003230871, 0.003171431, 0.003076796, 0.003047652, 0.003025923, 0.002983992, 0.002958116, 0.00294003, 0.002926573, 0.002902134, 0.002886276, 0.002866702, 0.002853931, 0.002845892, 0.002837135, 0.00282737, 0.002822614", \
                        "0.003445079, 0.003345015, 0.003273192, 0.003154972, 0.003117711, 0.003088632, 0.003035176, 0.003001361, 0.002977937, 0.002960661, 0.002930502, 0.002911758, 0.002888164, 0.002869836, 0.002860112, 0.002847669, 0.002834098, 0.002828099", \
                        "0.003550061, 0.0034425, 0.003362346, 0.003225767, 0.003181671, 0.003146945, 0.003082445, 0.003041255, 0.003012609, 0.00299148, 0.002954942, 0.002932827, 0.002907851, 0.002884969, 0.002872894, 0.002857433, 0.002840203, 0.002832881", \
                        "0.00371013, 0.003598499, 0.003510517, 0.003349885, 0.003295406, 0.003251687, 0.003168694, 0.003114623, 0.00307649, 0.003048191, 0.002999103, 0.002969702, 0.002935404, 0.00291, 0.002893868, 0.002873711, 0.002851374, 0.002841375", \
                        "0.00381346, 0.003735859, 0.003643024, 0.003469651, 0.003407605, 0.003356707, 0.003257526, 0.003191213, 0.003143828, 0.003108277, 0.00304596, 0.003008399, 0.002964902, 0.002933786, 0.002914808, 0.002891291, 0.00286312, 0.002850238", \
                        "0.003833647, 0.00381478, 0.003752705, 0.003569446, 0.003503368, 0.003447866, 0.003337047, 0.003261021, 0.003205841, 0.003164011, 0.003089858, 0.003045237, 0.002992255, 0.002955037, 0.002932913, 0.002906338, 0.002873857, 0.002858477", \
                        "0.003837065, 0.003833567, 0.003815669, 0.003653661, 0.00358539, 0.003527407, 0.003408576, 0.003324984, 0.003263336, 0.003216101, 0.003131391, 0.003079286, 0.003018303, 0.002974989, 0.002949518, 0.002919689, 0.002882501, 0.002866217", \
                        "0.003838159, 0.00383737, 0.003833255, 0.003731224, 0.003656764, 0.003597116, 0.003473122, 0.003383766, 0.003316828, 0.003264978, 0.00317088, 0.003112368, 0.003043365, 0.002994128, 0.002965248, 0.00293194, 0.002891678, 0.002873494" \
                    );
                }
                receiver_capacitance2_fall ("del_16x18_inv_1") {
                    values ( \
                        "0.002709336, 0.002717865, 0.002723904, 0.002731831, 0.002733357, 0.002734074, 0.002733893, 0.002732453, 0.0027307, 0.002728964, 0.002725029, 0.002722121, 0.002718328, 0.002715439, 0.002713711, 0.002711754, 0.002709655, 0.002708828", \
                        "0.002785162, 0.002774559, 0.002767829, 0.002757841, 0.002754765, 0.002752487, 0.002746895, 0.002742705, 0.002739324, 0.002736502, 0.002730802, 0.002726822, 0.002721673, 0.002717709, 0.002715305, 0.002712543, 0.002709767, 0.002708351", \
                        "0.002868669, 0.002839098, 0.002819959, 0.002791202, 0.00278264, 0.00277612, 0.002764706, 0.002756625, 0.002750803, 0.002746323, 0.002738019, 0.002732601, 0.002725831, 0.002720703, 0.002717603, 0.002714029, 0.002710135, 0.002708584", \
                        "0.003074801, 0.003000443, 0.002952018, 0.002879029, 0.002857447, 0.002841014, 0.002811761, 0.002793941, 0.002781828, 0.002773299, 0.002757426, 0.002747891, 0.00273667, 0.002728524, 0.002723694, 0.002718191, 0.002712247, 0.002709884", \
                        "0.00327272, 0.003160859, 0.003085996, 0.002971192, 0.002936919, 0.002910756, 0.002863974, 0.002835285, 0.002815917, 0.002802014, 0.002778805, 0.002764621, 0.002748446, 0.002737078, 0.002730448, 0.002722954, 0.002714853, 0.002711629", \
                        "0.003631361, 0.003489191, 0.003369614, 0.003177582, 0.003117708, 0.00307132, 0.002987045, 0.002934655, 0.002898951, 0.002873072, 0.002829551, 0.002804526, 0.002776956, 0.002757534, 0.002746499, 0.002734166, 0.002721129, 0.002715972", \
                        "0.003780839, 0.003710612, 0.003613565, 0.003366004, 0.003285563, 0.003222943, 0.003106712, 0.003032971, 0.002982175, 0.002944767, 0.002882273, 0.002845864, 0.002805498, 0.002778631, 0.00276288, 0.002745612, 0.002727515, 0.002720418", \
                        "0.003834623, 0.003829422, 0.003815788, 0.003715666, 0.003635727, 0.003549338, 0.003360204, 0.003245458, 0.003165425, 0.003105818, 0.003002599, 0.002941637, 0.002873034, 0.002826542, 0.002800662, 0.002772399, 0.002742369, 0.002730734", \
                        "0.003839595, 0.003839343, 0.003838173, 0.003819154, 0.003793701, 0.003755122, 0.003604557, 0.003446805, 0.003333986, 0.003255245, 0.003117887, 0.003034966, 0.002940187, 0.00287508, 0.00283837, 0.00279864, 0.002757329, 0.002741116", \
                        "0.003841632, 0.003841715, 0.003841733, 0.003839618, 0.003834934, 0.003825389, 0.003765736, 0.003658461, 0.003532751, 0.003421982, 0.003242951, 0.003138073, 0.003015877, 0.002930558, 0.002881984, 0.002828885, 0.002774555, 0.002753085", \
                        "0.003842722, 0.003842844, 0.003842948, 0.003842928, 0.003842254, 0.003840331, 0.003821788, 0.003772036, 0.003690068, 0.003590157, 0.003362845, 0.003235918, 0.003089228, 0.002985063, 0.00292517, 0.002859208, 0.002791146, 0.002765059", \
                        "0.003843443, 0.003843597, 0.003843735, 0.003844059, 0.003844185, 0.003844246, 0.003843105, 0.003836034, 0.003816269, 0.003779037, 0.003608244, 0.003427708, 0.003228172, 0.003090473, 0.003009644, 0.002919306, 0.002824654, 0.002788275", \
                        "0.003843595, 0.003843743, 0.003843882, 0.003844218, 0.00384437, 0.003844513, 0.003844783, 0.003844433, 0.003841841, 0.003834223, 0.003769978, 0.003641808, 0.003380967, 0.00320533, 0.003103279, 0.002987131, 0.002863206, 0.002814926", \
                        "0.003843638, 0.003843772, 0.003843901, 0.003844218, 0.003844365, 0.003844505, 0.003844835, 0.00384508, 0.003844986, 0.003843829, 0.003824914, 0.003764102, 0.003543537, 0.003314042, 0.003192412, 0.003052983, 0.00290137, 0.002841606", \
                        "0.003843673, 0.003843797, 0.003843916, 0.003844209, 0.003844347, 0.003844479, 0.003844799, 0.003845083, 0.003845304, 0.003845313, 0.003840533, 0.003816177, 0.003675046, 0.003426574, 0.003277646, 0.003116753, 0.002939039, 0.002868196", \
                        "0.003843659, 0.003843774, 0.003843883, 0.003844156, 0.003844285, 0.00384441, 0.003844713, 0.00384499, 0.003845239, 0.003845438, 0.003844583, 0.003835751, 0.003756996, 0.003543427, 0.003362227, 0.00317845, 0.0029761, 0.002894452" \
                    );
                }
                receiver_capacitance2_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.003836932, 0.003622592, 0.003477309, 0.003248557, 0.003179154, 0.003126022, 0.003031104, 0.002973456, 0.002935002, 0.002907994, 0.002862715, 0.00283727, 0.002809739, 0.002791679, 0.002781772, 0.002771208, 0.002760601, 0.002756617", \
                        "0.004252191, 0.004102118, 0.003912458, 0.003527306, 0.003422531, 0.003342532, 0.00319786, 0.003108465, 0.003047991, 0.003004469, 0.002932063, 0.002891329, 0.002846136, 0.002816165, 0.002799608, 0.002781853, 0.002764104, 0.002757156", \
                        "0.004244657, 0.00420757, 0.004147873, 0.003861556, 0.003694803, 0.003561624, 0.003358623, 0.003240377, 0.003159833, 0.003101424, 0.003003214, 0.00294687, 0.002885312, 0.002843712, 0.002820608, 0.002795744, 0.002770531, 0.002760996", \
                        "0.004119723, 0.0041231, 0.004121091, 0.004095826, 0.004066613, 0.004020479, 0.00381382, 0.003572502, 0.003413749, 0.003318503, 0.00316486, 0.003075682, 0.002976052, 0.002909408, 0.002871607, 0.002830657, 0.002788849, 0.002772964", \
                        "0.004025468, 0.004042527, 0.004052273, 0.00406087, 0.004059761, 0.004055202, 0.00401545, 0.003913488, 0.0037552, 0.003585317, 0.003322813, 0.003201369, 0.003066367, 0.002974247, 0.002923125, 0.002866499, 0.002808354, 0.002786176", \
                        "0.003900137, 0.003926949, 0.003946066, 0.003979521, 0.003990044, 0.003997117, 0.0040079, 0.004010904, 0.004003498, 0.003978878, 0.003797772, 0.003535702, 0.003268917, 0.003122293, 0.003039297, 0.002948933, 0.002854143, 0.00281769", \
                        "0.003815373, 0.003854602, 0.003880402, 0.003921135, 0.003934737, 0.00394525, 0.003966268, 0.003978732, 0.003987017, 0.003991573, 0.003972177, 0.003873828, 0.00351667, 0.003266551, 0.00315322, 0.003029101, 0.002899681, 0.002849327", \
                        "0.003653081, 0.003719662, 0.003764286, 0.003833434, 0.003854321, 0.003870431, 0.003899927, 0.003919047, 0.003932971, 0.003943531, 0.003962772, 0.003971962, 0.00393743, 0.003708252, 0.003433794, 0.00320849, 0.003001787, 0.002921559", \
                        "0.003519484, 0.003605378, 0.003664748, 0.003759235, 0.003788302, 0.003810785, 0.003851744, 0.003877475, 0.003895411, 0.003908718, 0.003932884, 0.003948431, 0.003964473, 0.003932362, 0.003789047, 0.003403535, 0.003101595, 0.002991251", \
                        "0.003392257, 0.003492257, 0.003564018, 0.003682112, 0.003719307, 0.003748317, 0.003801648, 0.003835339, 0.003858637, 0.003875787, 0.003905724, 0.003924238, 0.003947277, 0.003960276, 0.003937936, 0.003707358, 0.003214062, 0.003070968", \
                        "0.003287895, 0.003395398, 0.003475494, 0.003611958, 0.003655993, 0.003690657, 0.003755048, 0.003796127, 0.003824656, 0.003845675, 0.003882014, 0.003903931, 0.003930343, 0.00395048, 0.003957672, 0.003882799, 0.003331023, 0.003149142", \
                        "0.003128543, 0.003240123, 0.003328051, 0.00348858, 0.003543007, 0.003586673, 0.00366957, 0.003723578, 0.003761571, 0.00378977, 0.003838693, 0.003867925, 0.003901886, 0.00392697, 0.003942653, 0.003954123, 0.003658403, 0.003306306", \
                        "0.003025658, 0.003103214, 0.003196004, 0.003369282, 0.003431285, 0.003482136, 0.003581232, 0.003647464, 0.003694761, 0.003730231, 0.003792401, 0.00382982, 0.003873024, 0.003903882, 0.0039226, 0.003945201, 0.003889287, 0.003556219", \
                        "0.00300574, 0.003024565, 0.003086598, 0.003269775, 0.003335879, 0.003391269, 0.003502014, 0.003577964, 0.003633065, 0.003674819, 0.003748844, 0.003793848, 0.00384606, 0.003883054, 0.003904947, 0.003931051, 0.003946014, 0.003788796", \
                        "0.003002534, 0.003005995, 0.003023854, 0.003185783, 0.003254015, 0.003311958, 0.003430717, 0.00351424, 0.003575819, 0.003622984, 0.003707571, 0.003759562, 0.003820302, 0.003863414, 0.003888676, 0.003918094, 0.003950859, 0.00390093", \
                        "0.003001567, 0.003002316, 0.003006397, 0.003108352, 0.003182774, 0.003242385, 0.003366311, 0.003455601, 0.003522474, 0.003574259, 0.003668242, 0.003726646, 0.003795421, 0.003844465, 0.003873161, 0.003906084, 0.00394497, 0.003940392" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_16x18_inv_1") {
                    values ( \
                        "0.01573315, 0.02012065, 0.02450546, 0.03621301, 0.04206041, 0.04790892, 0.06352702, 0.07914404, 0.09476073, 0.1103765, 0.1520757, 0.1937739, 0.2771699, 0.3885171, 0.499864, 0.7225563, 1.317217, 1.91188", \
                        "0.01573291, 0.02012008, 0.02450849, 0.03621749, 0.04207486, 0.047924, 0.06354808, 0.07916472, 0.09477771, 0.1103949, 0.1520943, 0.1937916, 0.2771877, 0.388534, 0.4998812, 0.7225733, 1.317234, 1.911897", \
                        "0.01573196, 0.02012057, 0.0245078, 0.03621987, 0.04207317, 0.04792757, 0.06356024, 0.07918524, 0.09479813, 0.1104149, 0.1521122, 0.1938081, 0.2772056, 0.3885509, 0.4998987, 0.7225906, 1.31725, 1.911914", \
                        "0.01686419, 0.020644, 0.02462155, 0.03622017, 0.04207295, 0.04793052, 0.06356213, 0.0791887, 0.09481276, 0.1104561, 0.1521541, 0.1938541, 0.2772477, 0.3885919, 0.4999399, 0.7226306, 1.31729, 1.911953", \
                        "0.01954556, 0.02285225, 0.02641952, 0.03676555, 0.04223268, 0.04793124, 0.06355549, 0.07918917, 0.09482686, 0.1104568, 0.1521846, 0.1939031, 0.2772929, 0.388637, 0.4999818, 0.7226724, 1.317331, 1.911993", \
                        "0.02653275, 0.03012065, 0.03285058, 0.04143171, 0.04615886, 0.05109787, 0.06499583, 0.07962681, 0.09482699, 0.1104524, 0.152191, 0.1939143, 0.2773735, 0.3887405, 0.5000682, 0.7227709, 1.317424, 1.912086", \
                        "0.03185402, 0.03610303, 0.03991246, 0.04812705, 0.05223026, 0.05658892, 0.06913147, 0.08262628, 0.09675744, 0.1113351, 0.1521992, 0.1939254, 0.2773934, 0.3888439, 0.5001709, 0.722871, 1.317521, 1.91218", \
                        "0.04260264, 0.04802888, 0.05283513, 0.06373219, 0.06852538, 0.07302411, 0.0835804, 0.09485986, 0.1070076, 0.1198715, 0.1564891, 0.1953931, 0.2774009, 0.3888581, 0.5002741, 0.7230995, 1.317754, 1.912395", \
                        "0.05160675, 0.05821046, 0.06396535, 0.07686805, 0.08246178, 0.08764317, 0.1001782, 0.1111674, 0.1217604, 0.1331307, 0.166262, 0.202244, 0.2794002, 0.3888278, 0.500304, 0.7232022, 1.317997, 1.912641", \
                        "0.06050842, 0.06831106, 0.07511874, 0.09026709, 0.09676438, 0.1027792, 0.1170822, 0.1296956, 0.1412478, 0.1517234, 0.1815144, 0.2145397, 0.2866826, 0.3908373, 0.5002743, 0.7232138, 1.318288, 1.912847", \
                        "0.06834608, 0.07719592, 0.08496235, 0.102245, 0.1096267, 0.1163917, 0.1324821, 0.1465095, 0.1592003, 0.1709485, 0.1995351, 0.2299524, 0.2975843, 0.3969108, 0.5023875, 0.7232177, 1.318265, 1.913211", \
                        "0.08210908, 0.09264462, 0.1020352, 0.1230964, 0.1320953, 0.1403544, 0.1598331, 0.1766062, 0.191605, 0.2053654, 0.2379486, 0.2666816, 0.3267291, 0.417316, 0.5155273, 0.7253794, 1.318278, 1.913378", \
                        "0.09619082, 0.1081651, 0.1189702, 0.1436252, 0.1542671, 0.1640533, 0.1871073, 0.2069622, 0.2245615, 0.240544, 0.2779587, 0.3104837, 0.36811, 0.4502138, 0.5408352, 0.7385368, 1.318463, 1.913454", \
                        "0.1092576, 0.1223066, 0.1342179, 0.1617802, 0.1737987, 0.1849247, 0.2112013, 0.2338715, 0.253953, 0.2721143, 0.3142361, 0.3505187, 0.4130623, 0.4895608, 0.5737884, 0.7601798, 1.319735, 1.913456", \
                        "0.1217174, 0.1356393, 0.1484163, 0.1783482, 0.1915531, 0.203812, 0.2329769, 0.2581965, 0.2805922, 0.3008357, 0.347625, 0.3875031, 0.4555874, 0.5331872, 0.6119365, 0.7883079, 1.327254, 1.913545", \
                        "0.1338076, 0.1484031, 0.1618998, 0.1938116, 0.2080249, 0.2212868, 0.2530037, 0.2806077, 0.3050988, 0.3273234, 0.3786064, 0.422055, 0.4955002, 0.5782556, 0.6538794, 0.8211349, 1.34105, 1.914422" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
