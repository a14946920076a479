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
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (11 and 49 of 288), 12 x 13 (4 and 9 of 1056), 16 x 18 (0 and 0 of 2040) */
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
                        "0.007450753, 0.008200076, 0.008803245, 0.01029248, 0.01101897, 0.0117384, 0.01363881, 0.01552166, 0.01739601, 0.0192522, 0.02424074, 0.02922022, 0.03916864, 0.0524428, 0.06571315, 0.09224938, 0.1631015, 0.2339509", \
                        "0.008702156, 0.009701546, 0.0105763, 0.01253785, 0.01338496, 0.01414652, 0.01604694, 0.0179322, 0.01980842, 0.02167927, 0.0266605, 0.03161207, 0.04156204, 0.05483747, 0.06810816, 0.09464556, 0.1654972, 0.2363482", \
                        "0.009547546, 0.01075826, 0.01181856, 0.01419061, 0.01521171, 0.01615738, 0.01841461, 0.02036419, 0.0222382, 0.02410772, 0.02908775, 0.03405838, 0.0439618, 0.05723645, 0.0705071, 0.09704356, 0.1678967, 0.2387465", \
                        "0.01069559, 0.01231048, 0.01372776, 0.01689652, 0.01825659, 0.01951272, 0.02249606, 0.02510326, 0.02745172, 0.02960474, 0.03472027, 0.03968159, 0.04960169, 0.06278217, 0.07604939, 0.1025809, 0.1734295, 0.2442781", \
                        "0.01121924, 0.01317114, 0.01488575, 0.01872499, 0.02037167, 0.02189182, 0.02549326, 0.02862959, 0.03144667, 0.03402398, 0.04009517, 0.04534421, 0.05524252, 0.06847076, 0.08160405, 0.1081281, 0.1789681, 0.2498129", \
                        "0.01119538, 0.01379121, 0.01607462, 0.02119622, 0.02339501, 0.02542181, 0.03022141, 0.03438694, 0.03811274, 0.04151244, 0.04948304, 0.05635683, 0.06808984, 0.08151358, 0.09471354, 0.1209568, 0.1917619, 0.2625913", \
                        "0.01018585, 0.01332896, 0.01609314, 0.02229041, 0.02495198, 0.02740614, 0.03321287, 0.03824941, 0.04274521, 0.046805, 0.05642391, 0.06465652, 0.0786642, 0.09427215, 0.1077983, 0.1341746, 0.2045898, 0.2753922", \
                        "0.005847075, 0.01006833, 0.01377091, 0.022061, 0.0256148, 0.0288945, 0.036642, 0.04335499, 0.04934301, 0.05479192, 0.06748989, 0.07835759, 0.0967632, 0.117148, 0.1346277, 0.1643048, 0.2347723, 0.3049858", \
                        "-0.0001183461, 0.005024993, 0.009535129, 0.01961361, 0.02393121, 0.02790673, 0.03730274, 0.04543472, 0.05268051, 0.0592686, 0.0746067, 0.08770295, 0.1098263, 0.1342515, 0.155138, 0.1904936, 0.2649272, 0.3353744", \
                        "-0.008201203, -0.002112649, 0.003223839, 0.01513677, 0.02023329, 0.02492611, 0.03600444, 0.04558154, 0.05411097, 0.06185995, 0.07988277, 0.09525297, 0.1211524, 0.1496847, 0.1740131, 0.2151139, 0.2995611, 0.370098", \
                        "-0.01714767, -0.01021127, -0.004129538, 0.009445779, 0.01525374, 0.02059706, 0.03320346, 0.04409147, 0.05378416, 0.06258486, 0.08303195, 0.1004495, 0.1297779, 0.1620087, 0.1894548, 0.235732, 0.330555, 0.4049566", \
                        "-0.0367408, -0.0283084, -0.02090995, -0.00437449, 0.002695953, 0.009204059, 0.02455147, 0.03779355, 0.04957735, 0.06025741, 0.08504007, 0.106131, 0.1415539, 0.1804078, 0.2134157, 0.2689086, 0.3821262, 0.4702611", \
                        "-0.06114004, -0.05123117, -0.04252138, -0.02301118, -0.01465686, -0.00695923, 0.01117111, 0.02682345, 0.04073052, 0.05334263, 0.08257361, 0.1074116, 0.1490551, 0.194648, 0.2333072, 0.298175, 0.430049, 0.5323793", \
                        "-0.08680204, -0.07560288, -0.06573654, -0.04358194, -0.03408611, -0.0253313, -0.004684605, 0.01313599, 0.02897477, 0.04334144, 0.07660595, 0.1048276, 0.1521263, 0.2038269, 0.2476147, 0.3209476, 0.4696465, 0.5847558", \
                        "-0.113341, -0.1009944, -0.09008707, -0.06554163, -0.05500177, -0.04528695, -0.02233354, -0.002519204, 0.01509836, 0.03108048, 0.06805633, 0.09945182, 0.1519618, 0.209314, 0.2578027, 0.3389716, 0.5031802, 0.6300062", \
                        "-0.1405339, -0.1271386, -0.1152891, -0.08855976, -0.07705549, -0.0664487, -0.04136875, -0.01968704, -0.0004175079, 0.0170744, 0.05753457, 0.09186327, 0.149301, 0.2119258, 0.2648494, 0.3533177, 0.5320337, 0.66982" \
                    );
                }
                cell_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.0229352, 0.02654103, 0.03008465, 0.03931444, 0.04383464, 0.04830746, 0.06006593, 0.0716288, 0.08305652, 0.09438849, 0.1243499, 0.1540569, 0.2131098, 0.2916211, 0.3699691, 0.5264634, 0.9439459, 1.361268", \
                        "0.0255151, 0.0289831, 0.03240738, 0.04139774, 0.04584151, 0.05025571, 0.06193193, 0.07347363, 0.08491569, 0.09627991, 0.1263549, 0.1561741, 0.2154054, 0.2940751, 0.372527, 0.5291474, 0.9467721, 1.364155", \
                        "0.02837259, 0.03175598, 0.03510894, 0.04393539, 0.04832241, 0.05268619, 0.06426481, 0.07575084, 0.08716381, 0.09851706, 0.128612, 0.158478, 0.2178132, 0.2965945, 0.3751275, 0.5318532, 0.9496085, 1.367045", \
                        "0.03532223, 0.03857685, 0.04182661, 0.05046298, 0.05476258, 0.05905091, 0.07041061, 0.08177509, 0.09309857, 0.1043917, 0.1344078, 0.1642733, 0.2236858, 0.3026057, 0.3812609, 0.5381656, 0.9561689, 1.37372", \
                        "0.04208309, 0.04564476, 0.04881761, 0.05730974, 0.0615547, 0.0657924, 0.07708698, 0.08835002, 0.09952857, 0.1107715, 0.1406813, 0.1704868, 0.2298801, 0.3088378, 0.3875513, 0.5445715, 0.962763, 1.380412", \
                        "0.05449425, 0.05934775, 0.06367638, 0.07355911, 0.07771255, 0.08187181, 0.09299801, 0.1040402, 0.1151856, 0.1263172, 0.1559913, 0.1856387, 0.2448494, 0.3237554, 0.402485, 0.5596096, 0.9780779, 1.3959", \
                        "0.06512635, 0.07095441, 0.0761344, 0.08793725, 0.09308531, 0.0978778, 0.1092577, 0.1202002, 0.1312558, 0.1424624, 0.1718692, 0.2014033, 0.2604241, 0.3391436, 0.4178277, 0.574939, 0.993527, 1.411464", \
                        "0.08594941, 0.09366572, 0.1005198, 0.1160747, 0.1228233, 0.1290839, 0.143927, 0.1570495, 0.1689016, 0.179859, 0.2091548, 0.2385033, 0.2972481, 0.3757221, 0.4541351, 0.6109551, 1.029531, 1.447584", \
                        "0.1039748, 0.1132138, 0.1214454, 0.1401524, 0.1482679, 0.1557948, 0.1737175, 0.1892726, 0.2033818, 0.2163142, 0.2468645, 0.2760833, 0.3346227, 0.4128705, 0.4911712, 0.6477594, 1.065909, 1.483967", \
                        "0.1229345, 0.1335968, 0.1431436, 0.1649409, 0.1744253, 0.1832148, 0.2041584, 0.2224585, 0.2387602, 0.2537817, 0.2890941, 0.319661, 0.3779977, 0.4560561, 0.5341948, 0.6905724, 1.108176, 1.526141", \
                        "0.1407514, 0.1525811, 0.1632266, 0.1876661, 0.1983381, 0.2082471, 0.2318818, 0.2525248, 0.2709272, 0.2878588, 0.3275752, 0.3618334, 0.421564, 0.4994415, 0.5774509, 0.7336485, 1.150996, 1.56849", \
                        "0.1743793, 0.1880547, 0.2004547, 0.2292269, 0.2418889, 0.2536856, 0.2819464, 0.3065669, 0.3287846, 0.349135, 0.3967204, 0.4376308, 0.507254, 0.5865824, 0.664372, 0.8202083, 1.23707, 1.654115", \
                        "0.2112018, 0.226527, 0.2405002, 0.2731834, 0.2876915, 0.3012531, 0.3339101, 0.3626656, 0.3883873, 0.4121298, 0.4676516, 0.51538, 0.5963564, 0.6862332, 0.7649607, 0.9204, 1.336682, 1.753449", \
                        "0.2467877, 0.2634598, 0.2786999, 0.3145798, 0.3305967, 0.345614, 0.3819635, 0.4141302, 0.44303, 0.4696835, 0.5322785, 0.5861442, 0.677348, 0.7783766, 0.864971, 1.020976, 1.43664, 1.853115", \
                        "0.2815382, 0.2993645, 0.3156928, 0.3542921, 0.3715756, 0.3878486, 0.4273589, 0.4625062, 0.4943735, 0.523432, 0.5923724, 0.6517833, 0.7524324, 0.8637435, 0.9589243, 1.121735, 1.536836, 1.952957", \
                        "0.3156942, 0.3345279, 0.3518186, 0.3927854, 0.4111967, 0.4285597, 0.4708447, 0.5086041, 0.5429466, 0.574359, 0.6490485, 0.7135363, 0.8229302, 0.9438778, 1.047164, 1.222101, 1.637182, 2.052956" \
                    );
                }
                fall_transition ("del_16x18_inv_1") {
                    values ( \
                        "0.003253879, 0.003738011, 0.004276637, 0.005853115, 0.006685773, 0.007539704, 0.009954593, 0.01237874, 0.01480441, 0.01724113, 0.02370859, 0.03017732, 0.04311658, 0.06039449, 0.07767259, 0.112228, 0.2045006, 0.2967739", \
                        "0.004409121, 0.005075474, 0.005683026, 0.006972615, 0.00766597, 0.008395982, 0.01046232, 0.01264735, 0.0149179, 0.01724498, 0.02370719, 0.03019338, 0.04313499, 0.06040973, 0.07768322, 0.1122398, 0.2045108, 0.296784", \
                        "0.005363194, 0.006125556, 0.006820794, 0.008450464, 0.009150273, 0.009760629, 0.01156879, 0.01353817, 0.01561706, 0.01777494, 0.02382663, 0.03018392, 0.04315391, 0.06041587, 0.07769989, 0.1122471, 0.2045221, 0.2967946", \
                        "0.007404423, 0.008356149, 0.009215988, 0.01122119, 0.01211179, 0.01295046, 0.01498609, 0.01675587, 0.01844802, 0.02026538, 0.02553165, 0.03121404, 0.04332471, 0.0604743, 0.07774415, 0.1122875, 0.2045497, 0.2968147", \
                        "0.009267537, 0.01038675, 0.01138972, 0.01371106, 0.01473831, 0.01570353, 0.01804494, 0.02013415, 0.02204241, 0.02378594, 0.02837195, 0.03347527, 0.04464051, 0.06074794, 0.07778761, 0.1123309, 0.2045833, 0.2968493", \
                        "0.01312767, 0.0145844, 0.01587494, 0.01882306, 0.02011658, 0.02132623, 0.02424963, 0.02684771, 0.02921236, 0.03140544, 0.03663504, 0.04119816, 0.05048756, 0.06457694, 0.07984037, 0.1127249, 0.2046722, 0.2969063", \
                        "0.01661977, 0.0183637, 0.0199014, 0.02339114, 0.02491243, 0.02632937, 0.02973703, 0.03276398, 0.03551271, 0.03808005, 0.04410284, 0.04941691, 0.05861154, 0.07096997, 0.08477918, 0.1150973, 0.2047546, 0.2969771", \
                        "0.02391729, 0.02621632, 0.02822995, 0.03275815, 0.03472127, 0.0365406, 0.04090211, 0.04474211, 0.04821756, 0.05142886, 0.05904011, 0.06570964, 0.07723776, 0.09033425, 0.1019519, 0.1275415, 0.207968, 0.2972574", \
                        "0.03059779, 0.03336363, 0.03577518, 0.04118756, 0.0435175, 0.04567845, 0.05083012, 0.05535461, 0.05944897, 0.06321329, 0.07212382, 0.07992414, 0.09335201, 0.1085729, 0.1218323, 0.1453251, 0.2178149, 0.3009189", \
                        "0.03781823, 0.04105766, 0.04388723, 0.05018848, 0.05289688, 0.05540173, 0.06136181, 0.06657888, 0.07128674, 0.07561421, 0.0858273, 0.09473584, 0.1101, 0.12744, 0.1425511, 0.1686162, 0.2341934, 0.3112226", \
                        "0.04467386, 0.04835073, 0.05155387, 0.05867403, 0.06171811, 0.06453504, 0.0712225, 0.07706601, 0.08232423, 0.08715195, 0.09854182, 0.1084623, 0.1255021, 0.144763, 0.1614893, 0.1903067, 0.2542104, 0.3257615", \
                        "0.05761988, 0.06207622, 0.06595523, 0.07455067, 0.07822099, 0.08160011, 0.08958891, 0.09653951, 0.1027712, 0.1084948, 0.1219598, 0.1336345, 0.1536926, 0.1762478, 0.1958147, 0.2294552, 0.3005532, 0.3632868", \
                        "0.07165988, 0.07690487, 0.08148294, 0.09161189, 0.09592189, 0.09987313, 0.109227, 0.1173157, 0.1245493, 0.1311794, 0.1467014, 0.1601542, 0.1832241, 0.2091171, 0.2315465, 0.2700121, 0.3509957, 0.4160264", \
                        "0.08503631, 0.09098179, 0.09619325, 0.1077182, 0.1126326, 0.117129, 0.1277187, 0.1368585, 0.1450204, 0.1524413, 0.1698766, 0.1849333, 0.2106612, 0.2394945, 0.2644431, 0.3071964, 0.3970153, 0.4687828", \
                        "0.09793525, 0.104516, 0.1102905, 0.1231169, 0.1285822, 0.1336012, 0.1453566, 0.1554882, 0.1645032, 0.1727034, 0.1918855, 0.2083785, 0.236575, 0.2681097, 0.2953799, 0.3420201, 0.4399067, 0.5179731", \
                        "0.1104697, 0.1176197, 0.1239282, 0.1379719, 0.1439465, 0.1494453, 0.162317, 0.1733784, 0.1832184, 0.1921353, 0.2129503, 0.2308553, 0.2613041, 0.2953605, 0.3247311, 0.3750822, 0.480358, 0.564163" \
                    );
                }
                receiver_capacitance1_fall ("del_16x18_inv_1") {
                    values ( \
                        "0.002781848, 0.002785439, 0.002792947, 0.002810276, 0.002817805, 0.002824711, 0.002840557, 0.00285332, 0.002863707, 0.002872263, 0.002888958, 0.002900061, 0.002913768, 0.002923853, 0.002929792, 0.002936459, 0.002943517, 0.002946264", \
                        "0.002847902, 0.002851586, 0.002854582, 0.002858786, 0.002872486, 0.002866609, 0.002875321, 0.002882655, 0.002888934, 0.002894361, 0.002905708, 0.002913869, 0.002924677, 0.002933173, 0.002938398, 0.002944463, 0.002960027, 0.002953767", \
                        "0.0028804, 0.00288298, 0.002885108, 0.002883992, 0.002886798, 0.002889337, 0.00289517, 0.002900054, 0.002904283, 0.00290801, 0.00291612, 0.002922277, 0.002930905, 0.002938089, 0.002942687, 0.002948197, 0.00295445, 0.002957006", \
                        "0.002917149, 0.00291819, 0.002919401, 0.002921655, 0.002922423, 0.002926731, 0.002919115, 0.002921804, 0.002924098, 0.002926112, 0.00293058, 0.002934157, 0.0029396, 0.002944609, 0.002948072, 0.002952507, 0.002957933, 0.002960273", \
                        "0.002934429, 0.002935318, 0.002936073, 0.002939474, 0.002938043, 0.00293843, 0.002938965, 0.002939051, 0.002934624, 0.002935968, 0.00293892, 0.002941287, 0.002945002, 0.002948633, 0.002951293, 0.002954898, 0.002959619, 0.002961762", \
                        "0.002954159, 0.002954423, 0.002954708, 0.002955272, 0.00295762, 0.002957602, 0.002955792, 0.00295127, 0.002951513, 0.002951594, 0.002951552, 0.002951035, 0.002952361, 0.00295434, 0.002958718, 0.002958223, 0.002961696, 0.002963451", \
                        "0.002963801, 0.002963796, 0.002963812, 0.002963932, 0.002963981, 0.002964003, 0.002963978, 0.002960394, 0.002960386, 0.002965838, 0.00296015, 0.002959734, 0.002958464, 0.002957756, 0.002958759, 0.002960332, 0.002962934, 0.002964376", \
                        "0.002974459, 0.00297425, 0.002974073, 0.002973712, 0.002973572, 0.002973449, 0.00297081, 0.002970609, 0.002970431, 0.002970259, 0.002969816, 0.002969349, 0.002968395, 0.002966954, 0.00296544, 0.00296333, 0.002964742, 0.002965671", \
                        "0.002979546, 0.002979281, 0.002979052, 0.002978557, 0.002978351, 0.002978166, 0.002977755, 0.002975668, 0.002975406, 0.002975172, 0.002974619, 0.002974125, 0.002973202, 0.002973931, 0.0029708, 0.002968323, 0.002965916, 0.002966519", \
                        "0.00298292, 0.002982644, 0.0029824, 0.002981855, 0.002981624, 0.002981416, 0.002980937, 0.002980542, 0.002978838, 0.002978568, 0.002977953, 0.00297743, 0.002976526, 0.002975447, 0.002974418, 0.002972418, 0.002967066, 0.00296724", \
                        "0.002985056, 0.002985077, 0.002984546, 0.002983994, 0.002983758, 0.002983543, 0.002983041, 0.002982621, 0.00298165, 0.00298081, 0.002980166, 0.002979627, 0.002978725, 0.002977702, 0.002976772, 0.002975016, 0.002970553, 0.0029678", \
                        "0.002988026, 0.002987762, 0.002987521, 0.002986957, 0.002986709, 0.002986479, 0.002985931, 0.002984428, 0.00298407, 0.002983743, 0.002983009, 0.002982439, 0.002981545, 0.002980578, 0.002979748, 0.002978279, 0.002974791, 0.002971474", \
                        "0.002990136, 0.002989898, 0.002989677, 0.002989148, 0.002988911, 0.002988689, 0.002988159, 0.002987696, 0.002986398, 0.002986085, 0.002985345, 0.002984739, 0.002983748, 0.002982668, 0.002981873, 0.002980529, 0.002977616, 0.00297498", \
                        "0.002991684, 0.002991248, 0.002991048, 0.002990565, 0.002990347, 0.00299014, 0.002989639, 0.002989198, 0.002987949, 0.002987644, 0.002986939, 0.002986341, 0.002985346, 0.002984335, 0.00298349, 0.002982134, 0.002979439, 0.002982189", \
                        "0.00299237, 0.002992178, 0.002991997, 0.002991556, 0.002991355, 0.002991163, 0.002990695, 0.002990382, 0.0029899, 0.002988767, 0.002988086, 0.0029875, 0.00298654, 0.002985538, 0.002984702, 0.002983403, 0.002980798, 0.002982106", \
                        "0.002993033, 0.002992859, 0.002992695, 0.00299229, 0.002992376, 0.002991926, 0.002991486, 0.002991093, 0.002990734, 0.002989616, 0.002988964, 0.002988402, 0.002987469, 0.002986479, 0.002987988, 0.002984389, 0.00298193, 0.002982966" \
                    );
                }
                receiver_capacitance1_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.002334368, 0.002399395, 0.002451066, 0.002544924, 0.002576357, 0.002601232, 0.002647098, 0.002675474, 0.002694335, 0.002703863, 0.002727589, 0.002740942, 0.002755357, 0.002764768, 0.002769908, 0.002775364, 0.002780811, 0.002782847", \
                        "0.002451343, 0.002489751, 0.002523377, 0.002590872, 0.002615213, 0.002635107, 0.002673286, 0.00269792, 0.002717594, 0.002726921, 0.002746459, 0.002753343, 0.002766604, 0.002775331, 0.002780119, 0.002785217, 0.002797756, 0.002792233", \
                        "0.002541525, 0.002562204, 0.002582763, 0.002629179, 0.002647359, 0.002662728, 0.002693405, 0.002714035, 0.002728587, 0.002739236, 0.00275695, 0.002770356, 0.002772485, 0.002780492, 0.002784915, 0.002789647, 0.002794409, 0.002796198", \
                        "0.002691339, 0.002687629, 0.002688936, 0.002701194, 0.002709293, 0.002715347, 0.002731322, 0.002743574, 0.002752918, 0.002760134, 0.002772934, 0.002780425, 0.002788198, 0.002787233, 0.00279082, 0.002794716, 0.0027987, 0.002800212", \
                        "0.002794049, 0.002776839, 0.002766931, 0.002758092, 0.002758029, 0.002758061, 0.00276277, 0.002768087, 0.002772892, 0.002777024, 0.002785098, 0.002790257, 0.002796035, 0.002799333, 0.002794602, 0.002797685, 0.002800906, 0.002802147", \
                        "0.002927854, 0.002900899, 0.002881513, 0.002848354, 0.00283763, 0.002830025, 0.002818772, 0.002813235, 0.002810416, 0.002808959, 0.002807917, 0.002808195, 0.002809212, 0.002810016, 0.002810195, 0.002802579, 0.00280408, 0.002804708", \
                        "0.003016096, 0.002976798, 0.002950944, 0.002909918, 0.002896553, 0.002885627, 0.002864729, 0.002851728, 0.002843089, 0.002835737, 0.002827748, 0.00282345, 0.002819962, 0.002818139, 0.002817104, 0.002815446, 0.002806659, 0.002806629", \
                        "0.003182004, 0.003115337, 0.003070643, 0.003001364, 0.002980402, 0.002964242, 0.00293461, 0.002915383, 0.002901404, 0.002890598, 0.002870975, 0.002859112, 0.002845861, 0.002837009, 0.002832283, 0.002827075, 0.002820526, 0.002810427", \
                        "0.00331721, 0.003231229, 0.003171794, 0.003077168, 0.00304804, 0.003025511, 0.00298445, 0.002958606, 0.002940622, 0.002927161, 0.00290282, 0.002887128, 0.002867811, 0.002855249, 0.002845898, 0.002837132, 0.00282736, 0.002822614", \
                        "0.003445435, 0.00334535, 0.003273525, 0.003155299, 0.003118053, 0.003088995, 0.003035558, 0.003001778, 0.002978399, 0.00296117, 0.002931084, 0.002912386, 0.002889151, 0.002870997, 0.002860094, 0.002847673, 0.002834074, 0.00282809", \
                        "0.00355042, 0.003442833, 0.003362675, 0.003226082, 0.003181995, 0.003147287, 0.003082795, 0.003041634, 0.003013029, 0.002991942, 0.002955467, 0.002933419, 0.002906735, 0.002885969, 0.002872888, 0.002857423, 0.002840185, 0.002832865", \
                        "0.00371065, 0.00359909, 0.003510869, 0.00335021, 0.003295737, 0.00325203, 0.003169034, 0.003114941, 0.003076883, 0.003048624, 0.002999567, 0.002970219, 0.002936064, 0.00291077, 0.002894762, 0.002874928, 0.002851358, 0.002841361", \
                        "0.003813788, 0.003736365, 0.003643375, 0.003469961, 0.003407916, 0.003357027, 0.003257832, 0.003191529, 0.003144167, 0.003109041, 0.003046347, 0.003008828, 0.002965446, 0.002934408, 0.002915529, 0.002892249, 0.002863111, 0.002850232", \
                        "0.003833793, 0.003815105, 0.003753226, 0.00356976, 0.003503613, 0.003448185, 0.003337345, 0.003261323, 0.00320616, 0.003164356, 0.003090212, 0.003045112, 0.002992743, 0.002955793, 0.002933538, 0.002907171, 0.002873847, 0.002858471", \
                        "0.00383718, 0.003833717, 0.003816006, 0.003654004, 0.003585717, 0.003527738, 0.003408881, 0.003325288, 0.003263652, 0.003216438, 0.003131731, 0.003079653, 0.003018762, 0.002975496, 0.002950089, 0.002920441, 0.002883671, 0.002866211", \
                        "0.003838264, 0.003837492, 0.003833421, 0.003731848, 0.003657118, 0.00359747, 0.003473442, 0.003384081, 0.003317151, 0.003265319, 0.003171217, 0.003112729, 0.003043808, 0.002994611, 0.002965796, 0.002932649, 0.002892678, 0.002873486" \
                    );
                }
                receiver_capacitance2_fall ("del_16x18_inv_1") {
                    values ( \
                        "0.002709434, 0.002718639, 0.002724248, 0.002731831, 0.002733357, 0.002734074, 0.002733893, 0.002732453, 0.0027307, 0.002728964, 0.002725029, 0.002722121, 0.002718328, 0.002715439, 0.002713711, 0.002711754, 0.002709655, 0.002708828", \
                        "0.002785251, 0.002774731, 0.002768099, 0.002758632, 0.002755424, 0.002752484, 0.002746895, 0.002742705, 0.002739324, 0.002736502, 0.002730802, 0.002726822, 0.002721673, 0.002717709, 0.002715305, 0.002712543, 0.002709767, 0.002708351", \
                        "0.002868727, 0.002839215, 0.002820149, 0.002792767, 0.002783945, 0.002777101, 0.002764701, 0.002756625, 0.002750803, 0.002746323, 0.002738019, 0.002732601, 0.002725831, 0.002720703, 0.002717603, 0.002714029, 0.002710135, 0.002708584", \
                        "0.003074782, 0.003000449, 0.002952062, 0.00287918, 0.002857677, 0.002841346, 0.002813322, 0.002794978, 0.002782429, 0.002773255, 0.002757426, 0.002747891, 0.00273667, 0.002728524, 0.002723694, 0.002718191, 0.002712247, 0.002709884", \
                        "0.003272716, 0.003160858, 0.003086014, 0.002971284, 0.00293706, 0.002910941, 0.002864268, 0.002835666, 0.002817358, 0.002803053, 0.002778812, 0.002764621, 0.002748446, 0.002737078, 0.002730448, 0.002722954, 0.002714853, 0.002711629", \
                        "0.003631385, 0.003489203, 0.003369616, 0.003177592, 0.003117737, 0.00307137, 0.002987145, 0.002935833, 0.002900157, 0.002874267, 0.002830586, 0.002805497, 0.00277702, 0.002757534, 0.002746499, 0.002734166, 0.002721129, 0.002715972", \
                        "0.00378086, 0.003710633, 0.003613579, 0.003366006, 0.003285568, 0.003222959, 0.003106761, 0.003033778, 0.002983046, 0.002944767, 0.002883086, 0.002846603, 0.002806165, 0.002778628, 0.00276288, 0.002745612, 0.002727515, 0.002720418", \
                        "0.00383461, 0.003829417, 0.003815789, 0.003715653, 0.003635706, 0.003549317, 0.003360222, 0.00324575, 0.003165827, 0.003106272, 0.003003091, 0.002942138, 0.002873472, 0.002826861, 0.002800732, 0.002772399, 0.002742369, 0.002730734", \
                        "0.003839575, 0.003839334, 0.003838165, 0.003819155, 0.003793702, 0.003755126, 0.003604536, 0.003446479, 0.003334076, 0.003255463, 0.003118214, 0.003035333, 0.002940583, 0.002875386, 0.002838578, 0.002798648, 0.002757329, 0.002741116", \
                        "0.003841617, 0.003841707, 0.003841727, 0.003839619, 0.003834934, 0.003825389, 0.003765715, 0.003658421, 0.003532242, 0.003421842, 0.003243131, 0.003138319, 0.00301617, 0.002930808, 0.002882182, 0.002828961, 0.002774555, 0.002753085", \
                        "0.00384271, 0.003842834, 0.003842941, 0.003842929, 0.003842256, 0.003840331, 0.003821783, 0.003772012, 0.003689529, 0.003589687, 0.00336285, 0.003236074, 0.003089453, 0.002985282, 0.002925363, 0.002859339, 0.002791146, 0.002765059", \
                        "0.003843426, 0.003843583, 0.003843724, 0.003844053, 0.00384418, 0.00384424, 0.003843111, 0.003836091, 0.00381616, 0.003778776, 0.003607849, 0.003427628, 0.0032283, 0.003090642, 0.003009824, 0.002919475, 0.002824654, 0.002788275", \
                        "0.003843582, 0.003843729, 0.003843872, 0.003844214, 0.003844368, 0.00384451, 0.003844787, 0.003844441, 0.003841943, 0.003834242, 0.003769717, 0.003641457, 0.003380954, 0.003205463, 0.003103397, 0.002987268, 0.002863206, 0.002814926", \
                        "0.003843622, 0.00384376, 0.003843891, 0.003844214, 0.003844362, 0.003844502, 0.003844839, 0.003845087, 0.003845127, 0.003843939, 0.003824861, 0.003763847, 0.003543325, 0.003314075, 0.003192518, 0.003053089, 0.002901418, 0.002841606", \
                        "0.003843658, 0.003843783, 0.003843902, 0.003844203, 0.003844342, 0.003844474, 0.0038448, 0.003845088, 0.003845308, 0.003845439, 0.003840594, 0.003816097, 0.003674796, 0.003426495, 0.003277729, 0.003116861, 0.002939126, 0.002868196", \
                        "0.003843646, 0.00384376, 0.003843869, 0.003844148, 0.003844278, 0.003844402, 0.003844711, 0.00384499, 0.00384524, 0.003845565, 0.003844682, 0.003835768, 0.003756812, 0.003543249, 0.003362239, 0.003178544, 0.002976177, 0.002894494" \
                    );
                }
                receiver_capacitance2_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.003836929, 0.003622588, 0.003477308, 0.003248557, 0.003179154, 0.003126023, 0.003031104, 0.002973456, 0.002935002, 0.002907994, 0.002862715, 0.00283727, 0.002809739, 0.002791679, 0.002781772, 0.002771208, 0.002760601, 0.002756617", \
                        "0.004252158, 0.004102082, 0.003912441, 0.003527303, 0.003422531, 0.003342532, 0.003197859, 0.003108466, 0.003047991, 0.003004469, 0.002932063, 0.002891329, 0.002846136, 0.002816165, 0.002799608, 0.002781853, 0.002764104, 0.002757156", \
                        "0.004244653, 0.004207551, 0.004147843, 0.003861536, 0.0036948, 0.003561627, 0.003358624, 0.003240378, 0.003159835, 0.003101425, 0.003003214, 0.00294687, 0.002885312, 0.002843712, 0.002820608, 0.002795744, 0.002770531, 0.002760996", \
                        "0.004119724, 0.004123099, 0.004121085, 0.004095811, 0.004066605, 0.004020449, 0.003813802, 0.003572515, 0.00341374, 0.003318506, 0.003164862, 0.003075682, 0.002976052, 0.002909408, 0.002871607, 0.002830657, 0.002788849, 0.002772964", \
                        "0.004025465, 0.004042545, 0.0040523, 0.004060931, 0.004059847, 0.004055339, 0.004015441, 0.00391347, 0.003755181, 0.003585348, 0.003322817, 0.00320137, 0.003066368, 0.002974247, 0.002923125, 0.002866499, 0.002808354, 0.002786176", \
                        "0.003900003, 0.003926867, 0.00394616, 0.00397911, 0.003989741, 0.003997254, 0.004008011, 0.004010902, 0.004003495, 0.003978867, 0.003797766, 0.003535725, 0.003268913, 0.003122293, 0.003039297, 0.002948933, 0.002854143, 0.00281769", \
                        "0.003815343, 0.003854571, 0.00388036, 0.003921221, 0.003934519, 0.003945382, 0.003966106, 0.003978915, 0.003987055, 0.003991636, 0.003972222, 0.003873919, 0.003516749, 0.003266579, 0.003153232, 0.003029101, 0.002899681, 0.002849327", \
                        "0.003652997, 0.003719605, 0.003764251, 0.003833413, 0.003854324, 0.003870437, 0.003899953, 0.003919074, 0.003932954, 0.003943661, 0.003962882, 0.003972062, 0.003937344, 0.003708188, 0.003433752, 0.003208501, 0.003001787, 0.002921559", \
                        "0.003519352, 0.003605283, 0.003664677, 0.003759201, 0.003788285, 0.003810773, 0.003851739, 0.003877496, 0.003895398, 0.003908783, 0.003932939, 0.003948425, 0.003964502, 0.003932371, 0.00378902, 0.003403495, 0.003101592, 0.002991251", \
                        "0.003392092, 0.003492133, 0.003563921, 0.003682055, 0.003719265, 0.003748289, 0.00380164, 0.003835344, 0.003858654, 0.003875818, 0.003905746, 0.003924303, 0.003947298, 0.003960431, 0.003937945, 0.00370733, 0.003214069, 0.003070968", \
                        "0.003287702, 0.003395248, 0.003475371, 0.003611887, 0.003655933, 0.00369061, 0.003755024, 0.003796117, 0.003824661, 0.00384569, 0.003882027, 0.003903949, 0.003930412, 0.003950513, 0.003957674, 0.003882787, 0.003331056, 0.003149146", \
                        "0.00312817, 0.00323992, 0.00332788, 0.003488466, 0.00354291, 0.00358659, 0.00366952, 0.003723549, 0.003761555, 0.003789765, 0.003838705, 0.003867949, 0.003901923, 0.003927007, 0.003942697, 0.003954269, 0.003658383, 0.003306315", \
                        "0.003025446, 0.003102833, 0.003195795, 0.003369143, 0.003431161, 0.003482027, 0.003581162, 0.003647411, 0.003694724, 0.003730206, 0.003792399, 0.003829829, 0.003873054, 0.003903915, 0.003922638, 0.003945257, 0.003889291, 0.003556249", \
                        "0.003005698, 0.003024353, 0.003086205, 0.003269611, 0.003335733, 0.003391135, 0.00350192, 0.003577896, 0.003633013, 0.003674776, 0.003748831, 0.003793848, 0.003846077, 0.003883083, 0.003904986, 0.003931097, 0.003946017, 0.003788792", \
                        "0.003002516, 0.003005948, 0.003023634, 0.003185577, 0.003253841, 0.003311795, 0.003430603, 0.003514148, 0.003575744, 0.003622919, 0.003707543, 0.003759548, 0.003820312, 0.003863434, 0.003888714, 0.003918145, 0.003950966, 0.003900927", \
                        "0.003001551, 0.003002297, 0.003006342, 0.00310786, 0.003182564, 0.003242192, 0.003366172, 0.003455492, 0.003522381, 0.00357418, 0.0036682, 0.00372662, 0.003795422, 0.003844487, 0.003873186, 0.003906133, 0.003945029, 0.003940392" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_16x18_inv_1") {
                    values ( \
                        "0.01573472, 0.02013043, 0.02451403, 0.03621301, 0.04206041, 0.04790892, 0.06352702, 0.07914404, 0.09476073, 0.1103765, 0.1520757, 0.1937739, 0.2771699, 0.3885171, 0.499864, 0.7225563, 1.317217, 1.91188", \
                        "0.01573273, 0.02012406, 0.02451285, 0.03623686, 0.04208086, 0.04793116, 0.06354808, 0.07916472, 0.09477771, 0.1103949, 0.1520943, 0.1937916, 0.2771877, 0.388534, 0.4998812, 0.7225733, 1.317234, 1.911897", \
                        "0.0157338, 0.02012406, 0.02450931, 0.0362535, 0.04210164, 0.04794939, 0.06356914, 0.07918524, 0.09479813, 0.1104149, 0.1521122, 0.1938081, 0.2772056, 0.3885509, 0.4998987, 0.7225906, 1.31725, 1.911914", \
                        "0.01686341, 0.02064334, 0.02462546, 0.03622245, 0.04208096, 0.04794232, 0.06361025, 0.07924064, 0.09485059, 0.1104538, 0.1521541, 0.1938541, 0.2772477, 0.3885919, 0.4999399, 0.7226306, 1.31729, 1.911953", \
                        "0.01954387, 0.02285099, 0.0264264, 0.03677351, 0.04225093, 0.04793534, 0.06357106, 0.07920905, 0.09489, 0.1105213, 0.1522094, 0.1939031, 0.2772929, 0.388637, 0.4999818, 0.7226724, 1.317331, 1.911993", \
                        "0.02653117, 0.03012121, 0.03285015, 0.04143848, 0.04616096, 0.05110556, 0.06500418, 0.07979265, 0.09494782, 0.1105294, 0.1522759, 0.1940083, 0.2774058, 0.3887405, 0.5000682, 0.7227709, 1.317424, 1.912086", \
                        "0.03185431, 0.03609521, 0.03991057, 0.04813374, 0.05224128, 0.05658876, 0.0691452, 0.08275422, 0.09688242, 0.1113351, 0.1523098, 0.1940151, 0.277436, 0.3888491, 0.5001709, 0.722871, 1.317521, 1.91218", \
                        "0.04259463, 0.04803936, 0.05283414, 0.06371881, 0.06852978, 0.07303538, 0.08374792, 0.09506288, 0.1072248, 0.1200214, 0.1566519, 0.1955138, 0.2775104, 0.3888852, 0.5003224, 0.7230995, 1.317754, 1.912395", \
                        "0.05161075, 0.05819412, 0.06396323, 0.07687583, 0.08246072, 0.08765555, 0.100198, 0.1113326, 0.1219453, 0.1332348, 0.1663431, 0.202343, 0.2795747, 0.3889435, 0.5003531, 0.7232028, 1.317997, 1.912641", \
                        "0.06049529, 0.06830636, 0.07512927, 0.09027932, 0.09678551, 0.10278, 0.1170703, 0.1297169, 0.1413609, 0.1518534, 0.1816541, 0.2146281, 0.2868468, 0.3909463, 0.5004018, 0.7231719, 1.318288, 1.912847", \
                        "0.06834846, 0.07720675, 0.08498013, 0.1022605, 0.1096334, 0.1164231, 0.1324848, 0.1465078, 0.1594017, 0.1710969, 0.1996491, 0.2300806, 0.2978095, 0.3970336, 0.5023959, 0.7232626, 1.318265, 1.913211", \
                        "0.08209868, 0.0926283, 0.1020073, 0.1230958, 0.1321033, 0.1403599, 0.1598366, 0.1768268, 0.1918295, 0.2055251, 0.2380831, 0.2667471, 0.3268967, 0.417468, 0.5156361, 0.7254998, 1.318278, 1.913378", \
                        "0.09617285, 0.1081565, 0.1189746, 0.1435947, 0.1542762, 0.1640688, 0.1871412, 0.2069711, 0.2247322, 0.2406981, 0.2781887, 0.3106764, 0.3682674, 0.4503914, 0.5410958, 0.7386878, 1.318463, 1.913454", \
                        "0.1092464, 0.1223172, 0.1341984, 0.1617469, 0.1738083, 0.1848925, 0.2112171, 0.2338542, 0.2542139, 0.2723273, 0.3145461, 0.3507569, 0.4132761, 0.4898376, 0.5740782, 0.7605199, 1.319811, 1.913456", \
                        "0.1217161, 0.1356342, 0.1483908, 0.1783494, 0.191526, 0.2038143, 0.2329552, 0.2582237, 0.2806217, 0.3010163, 0.3478024, 0.3877911, 0.455707, 0.5333421, 0.6122016, 0.7885875, 1.327358, 1.913545", \
                        "0.1338046, 0.1484027, 0.1618856, 0.1937992, 0.2080107, 0.2212879, 0.2530043, 0.2805965, 0.3050704, 0.3276418, 0.3788605, 0.4222872, 0.4957109, 0.5784154, 0.6541217, 0.8213575, 1.341396, 1.914365" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
