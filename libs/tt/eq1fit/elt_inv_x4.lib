/* elt_inv_x4_eq1fit_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x4_eq1fit_tt") {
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.0167788; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, +0.000% fall */
            capacitance : 0.01312446;
            fall_capacitance : 0.0131243;
            rise_capacitance : 0.01312446;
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
                        "0.006784073, 0.007109424, 0.0074126, 0.008277137, 0.008955223, 0.00999384, 0.01100658, 0.01299157, 0.01614362, 0.01925781, 0.02238123, 0.0254991, 0.0355414, 0.04557376, 0.06562857, 0.09796349, 0.1302949, 0.1949547", \
                        "0.007811242, 0.008243744, 0.008647162, 0.009799413, 0.01079034, 0.01216946, 0.01337109, 0.01540101, 0.01855707, 0.02168866, 0.02480822, 0.027922, 0.03793927, 0.04797411, 0.06803022, 0.1003668, 0.1326985, 0.197359", \
                        "0.008470082, 0.008991967, 0.00947996, 0.01087517, 0.01207548, 0.01374434, 0.0151939, 0.01768286, 0.02099177, 0.02412101, 0.02724044, 0.03035423, 0.04034595, 0.0503793, 0.07043547, 0.1027715, 0.1351039, 0.1997646", \
                        "0.009268296, 0.00996102, 0.01060915, 0.01246789, 0.01407107, 0.01630088, 0.01823334, 0.02153446, 0.02592157, 0.02963148, 0.03288989, 0.03599609, 0.0460098, 0.0560177, 0.07599301, 0.1083247, 0.1406542, 0.2053129", \
                        "0.009507624, 0.01034224, 0.01112355, 0.01336745, 0.01530668, 0.01800681, 0.02034678, 0.02433847, 0.02961937, 0.03406551, 0.03798171, 0.04152458, 0.05166914, 0.06166563, 0.08156315, 0.1138874, 0.1462136, 0.2108663", \
                        "0.008943628, 0.01005348, 0.01109162, 0.01407555, 0.01665581, 0.02025485, 0.0233764, 0.02869706, 0.03571376, 0.04158915, 0.04673989, 0.05138322, 0.06413273, 0.07476652, 0.09470877, 0.1267506, 0.1590557, 0.2236864", \
                        "0.007480376, 0.008826499, 0.01008562, 0.0136988, 0.01682049, 0.02117353, 0.02495011, 0.03139162, 0.03987063, 0.04695698, 0.05315336, 0.05872628, 0.0739817, 0.08666017, 0.1078296, 0.1399815, 0.1719431, 0.2365396", \
                        "0.002274767, 0.004087458, 0.005778896, 0.01062693, 0.01480869, 0.02063006, 0.0256749, 0.03426488, 0.04556921, 0.05499144, 0.06321482, 0.07059336, 0.09068777, 0.1072953, 0.1347565, 0.1702575, 0.2023514, 0.2667057", \
                        "-0.004404803, -0.002195001, -0.0001304918, 0.005776772, 0.01086371, 0.01793998, 0.02406388, 0.03448449, 0.04817133, 0.05956764, 0.06950231, 0.07840539, 0.1025967, 0.1225241, 0.1553655, 0.1976515, 0.2326652, 0.2968753", \
                        "-0.01317958, -0.01056631, -0.008125663, -0.001138348, 0.004876204, 0.01323484, 0.02046439, 0.03275299, 0.04887362, 0.06228038, 0.07395374, 0.08441126, 0.1127629, 0.1360711, 0.1743681, 0.2235336, 0.2641127, 0.3317982", \
                        "-0.02271711, -0.01974268, -0.01696249, -0.00900931, -0.002154903, 0.007364262, 0.015598, 0.02957858, 0.04790848, 0.06313232, 0.0763787, 0.08823237, 0.1203583, 0.1467133, 0.1899482, 0.2452771, 0.2908838, 0.3661615", \
                        "-0.03278945, -0.02948881, -0.02640289, -0.01756304, -0.009944811, 0.0006446926, 0.009802029, 0.02535044, 0.0457193, 0.0626275, 0.07732754, 0.09047224, 0.1260663, 0.1552397, 0.2030134, 0.2640435, 0.314256, 0.3970112", \
                        "-0.04326071, -0.03966049, -0.03629248, -0.02663868, -0.01830678, -0.006727967, 0.003293628, 0.02030429, 0.04258776, 0.06107306, 0.0771293, 0.09149422, 0.1303297, 0.1621339, 0.21416, 0.2805045, 0.3350316, 0.4247293", \
                        "-0.06848366, -0.06427624, -0.06033411, -0.0490012, -0.03920487, -0.02555243, -0.01372955, 0.006356539, 0.03266501, 0.05447974, 0.0734161, 0.09033196, 0.1360373, 0.1733901, 0.2343623, 0.3119127, 0.3754773, 0.4797678", \
                        "-0.09476011, -0.09002658, -0.08558827, -0.07279806, -0.06170306, -0.04622615, -0.03279721, -0.009951095, 0.01999421, 0.04481364, 0.06636268, 0.08560047, 0.1375141, 0.1798998, 0.2489541, 0.3366269, 0.4083452, 0.5258025", \
                        "-0.1217577, -0.1165656, -0.1116832, -0.09759498, -0.08534575, -0.06821178, -0.0533234, -0.02795941, 0.005312595, 0.0329122, 0.05686455, 0.07825587, 0.1359225, 0.1829284, 0.2594759, 0.3565045, 0.4357089, 0.5653014", \
                        "-0.1492883, -0.1436829, -0.1384075, -0.1231425, -0.1098333, -0.09118834, -0.07496368, -0.04727185, -0.01089845, 0.01927695, 0.0454843, 0.06886841, 0.1319228, 0.1832846, 0.2668298, 0.3725893, 0.4588345, 0.5997241" \
                    );
                }
                cell_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01911447, 0.0203558, 0.02158358, 0.02546797, 0.02927699, 0.03528959, 0.04118445, 0.0527232, 0.07087627, 0.08869915, 0.106331, 0.123844, 0.179905, 0.235659, 0.3468229, 0.5257714, 0.7045794, 1.062061", \
                        "0.02186459, 0.02304334, 0.0242152, 0.02794823, 0.03162652, 0.03747027, 0.04325568, 0.05467527, 0.07278962, 0.09065362, 0.1083508, 0.1259321, 0.182187, 0.2380764, 0.3494071, 0.5284928, 0.7073735, 1.064931", \
                        "0.02482371, 0.02596516, 0.02710168, 0.03074065, 0.03434314, 0.04009606, 0.04577513, 0.05707904, 0.07509994, 0.09293508, 0.1106383, 0.1282434, 0.1845953, 0.2405741, 0.3520314, 0.5312324, 0.7101778, 1.067804", \
                        "0.03193161, 0.03301472, 0.03409462, 0.03758612, 0.04107418, 0.04668154, 0.05226756, 0.06337514, 0.08114725, 0.09887475, 0.1165194, 0.1341024, 0.1904985, 0.2465729, 0.3582122, 0.5376114, 0.7166796, 1.074445", \
                        "0.03758866, 0.03910649, 0.04053906, 0.04466723, 0.0480728, 0.0535781, 0.05908667, 0.07007863, 0.08773623, 0.1052906, 0.1228656, 0.1403993, 0.1967333, 0.2528241, 0.3645423, 0.5440697, 0.7232293, 1.08111", \
                        "0.04864196, 0.050633, 0.05250611, 0.05794228, 0.06270946, 0.06946081, 0.07528173, 0.08607866, 0.1035205, 0.1209608, 0.138379, 0.1556832, 0.2118207, 0.2678216, 0.379546, 0.5591932, 0.7384833, 1.096553", \
                        "0.05808586, 0.06048439, 0.06274181, 0.06927828, 0.07498872, 0.08304894, 0.09013109, 0.1023984, 0.1196798, 0.1370061, 0.1543367, 0.1716652, 0.2274034, 0.2833037, 0.3949261, 0.574573, 0.7539124, 1.112093", \
                        "0.0766119, 0.07978659, 0.08277525, 0.09143667, 0.09900013, 0.1096466, 0.1189606, 0.1350029, 0.1564578, 0.1745806, 0.1917592, 0.2089569, 0.2645118, 0.3200924, 0.4311503, 0.6106414, 0.7899516, 1.148207", \
                        "0.09281102, 0.09658346, 0.1001453, 0.1105072, 0.1195932, 0.132399, 0.1436045, 0.1628829, 0.1885547, 0.2102086, 0.2293141, 0.2466766, 0.3019826, 0.3574118, 0.4679785, 0.6471912, 0.8264293, 1.184618", \
                        "0.1100584, 0.1143691, 0.1184534, 0.1304006, 0.1409295, 0.155842, 0.1689342, 0.1914702, 0.2214531, 0.2466816, 0.2688453, 0.2888677, 0.3454698, 0.4007138, 0.5114146, 0.6897519, 0.8688059, 1.226857", \
                        "0.1264344, 0.1311789, 0.1356875, 0.1489292, 0.1606735, 0.1773811, 0.1921049, 0.2175155, 0.2513648, 0.2798258, 0.3047878, 0.3272941, 0.3891116, 0.4442287, 0.5546878, 0.7331675, 0.9113645, 1.269275", \
                        "0.1422519, 0.147362, 0.1522252, 0.1665663, 0.179344, 0.1976074, 0.213762, 0.2417492, 0.279112, 0.3105353, 0.3380877, 0.3628956, 0.4308565, 0.487866, 0.5981441, 0.7753832, 0.9541057, 1.311895", \
                        "0.1576709, 0.1631059, 0.1682806, 0.1835732, 0.1972552, 0.2168865, 0.2343232, 0.2646225, 0.3052137, 0.3393799, 0.3693411, 0.3963077, 0.4700531, 0.5313023, 0.6416956, 0.8197403, 0.9971145, 1.354706", \
                        "0.1921996, 0.1982493, 0.2040189, 0.2211574, 0.2365644, 0.2588385, 0.2787635, 0.3136671, 0.3607726, 0.4006116, 0.4356032, 0.4670952, 0.5530395, 0.6241671, 0.742335, 0.9199997, 1.097985, 1.453714", \
                        "0.2257588, 0.2323189, 0.2385814, 0.2572247, 0.2740548, 0.298478, 0.3204418, 0.3591666, 0.4118296, 0.4565883, 0.4960082, 0.5315246, 0.6284751, 0.7085723, 0.8408187, 1.020531, 1.198279, 1.552903", \
                        "0.2586795, 0.2656698, 0.272362, 0.2922922, 0.3103328, 0.3365932, 0.3602948, 0.4022851, 0.459762, 0.5088733, 0.5522516, 0.5913989, 0.6984091, 0.7867705, 0.9323568, 1.121274, 1.298722, 1.654458", \
                        "0.2911337, 0.298506, 0.3055647, 0.3266323, 0.3457406, 0.3736086, 0.398828, 0.4436734, 0.505395, 0.5584073, 0.6053792, 0.647844, 0.7641149, 0.8601691, 1.018279, 1.221588, 1.399381, 1.754788" \
                    );
                }
                fall_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.002894767, 0.003030031, 0.003177953, 0.00373128, 0.004353288, 0.005439854, 0.006586528, 0.009037715, 0.01309054, 0.01715141, 0.0211924, 0.02524306, 0.03829555, 0.05134676, 0.07745466, 0.1195577, 0.1616614, 0.2458686", \
                        "0.003778392, 0.004048403, 0.004306065, 0.005070639, 0.005757729, 0.006616915, 0.007560959, 0.009640826, 0.01328808, 0.01715062, 0.02119077, 0.02524324, 0.03830846, 0.05136091, 0.07746629, 0.1195697, 0.161671, 0.2458789", \
                        "0.004639188, 0.004951384, 0.005246286, 0.006121456, 0.006908558, 0.00804367, 0.009043898, 0.01082266, 0.01410582, 0.01767544, 0.02142351, 0.0252994, 0.03832446, 0.05137115, 0.07748226, 0.1195775, 0.1616841, 0.2458894", \
                        "0.006491104, 0.006887147, 0.007262398, 0.008356758, 0.009328139, 0.01072686, 0.01198394, 0.01420114, 0.01717863, 0.0201458, 0.02338915, 0.02681217, 0.03870001, 0.05137494, 0.0775253, 0.1196168, 0.1617107, 0.245915", \
                        "0.008184268, 0.008659962, 0.00910348, 0.01039352, 0.01152819, 0.01315145, 0.01459728, 0.01715176, 0.02065382, 0.0236619, 0.02645419, 0.02948774, 0.04031888, 0.05214995, 0.07756597, 0.1196567, 0.1617369, 0.2459484", \
                        "0.01170311, 0.01233096, 0.01291783, 0.01460029, 0.016064, 0.01812943, 0.01995629, 0.02315073, 0.02750964, 0.03126322, 0.03462309, 0.03769075, 0.04678533, 0.056956, 0.07960799, 0.1198808, 0.1618024, 0.2460064", \
                        "0.01490254, 0.01566029, 0.01636597, 0.01838484, 0.02013033, 0.0225817, 0.02473331, 0.02847375, 0.03354871, 0.0379044, 0.04179581, 0.04534929, 0.05527414, 0.06418523, 0.08453568, 0.1218034, 0.1622467, 0.2461298", \
                        "0.02162455, 0.0226343, 0.02356929, 0.02623166, 0.02852242, 0.03171676, 0.03450333, 0.03930443, 0.04576482, 0.05127515, 0.05617343, 0.06063553, 0.07307124, 0.08361749, 0.1016551, 0.1332714, 0.1690288, 0.2471363", \
                        "0.02781155, 0.02902801, 0.03016255, 0.03337022, 0.03612037, 0.03993942, 0.04325367, 0.04895223, 0.05658079, 0.06305841, 0.06879429, 0.07401791, 0.08854, 0.1008124, 0.1215352, 0.1502695, 0.1821306, 0.2540945", \
                        "0.03453262, 0.03596093, 0.03728644, 0.04105418, 0.04426437, 0.04872484, 0.05258856, 0.05919243, 0.06799642, 0.07544822, 0.08204356, 0.0880205, 0.1046293, 0.1186233, 0.1422254, 0.1734223, 0.2018591, 0.2674534", \
                        "0.04093403, 0.04255336, 0.04405918, 0.04832182, 0.05196785, 0.0570064, 0.06135432, 0.06878203, 0.07863916, 0.08697288, 0.09433261, 0.1009957, 0.1194508, 0.135003, 0.161143, 0.1956475, 0.2248065, 0.2848282", \
                        "0.04709506, 0.04888483, 0.05055872, 0.05528262, 0.05932389, 0.06490729, 0.06971369, 0.07790125, 0.08874027, 0.09787068, 0.1059243, 0.1132233, 0.1333917, 0.1503362, 0.1788098, 0.2163052, 0.2479465, 0.305003", \
                        "0.05307609, 0.05502633, 0.05684627, 0.06200222, 0.06641832, 0.07251124, 0.07774437, 0.08665437, 0.09839485, 0.1082743, 0.1169934, 0.1248498, 0.1466191, 0.1648648, 0.1954958, 0.2357559, 0.26967, 0.3274698", \
                        "0.06631226, 0.06857627, 0.07070392, 0.07678009, 0.08198806, 0.0891568, 0.0953182, 0.1057579, 0.119458, 0.1309203, 0.1409948, 0.1500859, 0.1751228, 0.1960896, 0.2312013, 0.2772424, 0.3159332, 0.3811337", \
                        "0.0789938, 0.08154828, 0.08394153, 0.09080708, 0.09671629, 0.1048895, 0.1119039, 0.1237496, 0.1392222, 0.1521449, 0.1634423, 0.1736238, 0.2016375, 0.2250207, 0.2641431, 0.3153406, 0.3582639, 0.4304315", \
                        "0.09128233, 0.09407417, 0.09671394, 0.10428, 0.1108367, 0.1199262, 0.1277309, 0.1408902, 0.1580661, 0.1723117, 0.1847734, 0.1959629, 0.2266862, 0.252309, 0.295051, 0.3509353, 0.3977607, 0.4762425", \
                        "0.1033228, 0.1063115, 0.1091378, 0.11736, 0.1244991, 0.1344098, 0.1429728, 0.1573812, 0.1761324, 0.1916715, 0.2051948, 0.2173517, 0.2506153, 0.278301, 0.3244644, 0.3846696, 0.4350723, 0.5194854" \
                    );
                }
                receiver_capacitance1_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01059231, 0.01060287, 0.01061272, 0.01062895, 0.01066181, 0.01070873, 0.01074989, 0.01081882, 0.01090173, 0.01096075, 0.01100424, 0.01103737, 0.01110466, 0.01116402, 0.01118169, 0.01121097, 0.0112255, 0.01123995", \
                        "0.0108539, 0.01086038, 0.01086646, 0.01088334, 0.01089679, 0.01090122, 0.01092373, 0.01096138, 0.01100905, 0.01104589, 0.01107503, 0.01111535, 0.01114984, 0.01118053, 0.01121511, 0.01124182, 0.01125547, 0.01126931", \
                        "0.01098273, 0.01098722, 0.01099144, 0.01100327, 0.01101287, 0.01102478, 0.01101594, 0.0110414, 0.01107326, 0.01109842, 0.01111907, 0.0111363, 0.01117621, 0.01120163, 0.01123175, 0.01125607, 0.01126887, 0.01128209", \
                        "0.01112657, 0.01112906, 0.01113143, 0.01113803, 0.01114348, 0.01115018, 0.01115498, 0.01116088, 0.0111544, 0.01116806, 0.01117937, 0.01118909, 0.0112133, 0.01123037, 0.01125259, 0.01127229, 0.01128331, 0.01129518", \
                        "0.01119675, 0.01119823, 0.01119971, 0.0112037, 0.01120709, 0.01121143, 0.01121466, 0.01121843, 0.01121999, 0.01120595, 0.01121348, 0.01121989, 0.01123613, 0.01124822, 0.01126503, 0.01128112, 0.01129064, 0.01130131", \
                        "0.01127547, 0.01127581, 0.01127615, 0.01127726, 0.01127852, 0.01128017, 0.01128141, 0.01128288, 0.01128317, 0.01128172, 0.01127911, 0.01125825, 0.0112667, 0.01127312, 0.01128279, 0.01129326, 0.01130014, 0.01130852", \
                        "0.01131369, 0.0113136, 0.01131355, 0.0113135, 0.01131359, 0.01131385, 0.01131419, 0.01131459, 0.01131391, 0.01131249, 0.0113105, 0.01130796, 0.01128364, 0.01128764, 0.01129379, 0.01130093, 0.011306, 0.01131264", \
                        "0.01135568, 0.0113553, 0.01135494, 0.01135614, 0.01135319, 0.01135217, 0.01135134, 0.01135015, 0.01134864, 0.01134701, 0.01134522, 0.01134623, 0.01133658, 0.01132895, 0.0113086, 0.01131191, 0.01131459, 0.01131854", \
                        "0.01137561, 0.01137517, 0.01137473, 0.01137353, 0.0113725, 0.0113711, 0.01136992, 0.01136804, 0.01136715, 0.01136405, 0.01136235, 0.01136065, 0.01135508, 0.01134928, 0.01131699, 0.0113186, 0.01132003, 0.01132243", \
                        "0.01138996, 0.0113883, 0.01138848, 0.01138661, 0.01138551, 0.01138398, 0.01138266, 0.01138051, 0.01137787, 0.01137583, 0.01137413, 0.01137253, 0.01136764, 0.01136284, 0.01135323, 0.01132444, 0.0113244, 0.01132723", \
                        "0.01139702, 0.01139661, 0.01139619, 0.01139499, 0.0113939, 0.01139233, 0.01139098, 0.01138874, 0.01138593, 0.01138372, 0.01138192, 0.01138037, 0.01137586, 0.01137164, 0.01136346, 0.01135035, 0.01132761, 0.01134014", \
                        "0.01140364, 0.01140431, 0.01140281, 0.01140158, 0.01140046, 0.01139887, 0.01139748, 0.01139506, 0.01139343, 0.01138954, 0.01138762, 0.01138602, 0.01138173, 0.01137852, 0.01137066, 0.01134839, 0.01133607, 0.01134931", \
                        "0.01140889, 0.01140848, 0.01140808, 0.01140686, 0.01140576, 0.01140417, 0.01140276, 0.01140034, 0.01139716, 0.0113946, 0.01139246, 0.01139055, 0.0113862, 0.01138261, 0.01137606, 0.01136603, 0.0113448, 0.01135596", \
                        "0.01141789, 0.01141667, 0.01141631, 0.01141522, 0.01141421, 0.01141274, 0.0114114, 0.01140906, 0.01140595, 0.01140337, 0.01140121, 0.01139932, 0.01139454, 0.01139092, 0.01138465, 0.01137647, 0.01136869, 0.01136603", \
                        "0.01142213, 0.01142342, 0.01142149, 0.01142051, 0.01141961, 0.01141826, 0.01141702, 0.01141483, 0.01141186, 0.01140937, 0.01140724, 0.01140538, 0.01140057, 0.01139696, 0.01139126, 0.01138345, 0.01137669, 0.01137306", \
                        "0.01142561, 0.01142532, 0.01142503, 0.01142416, 0.01142334, 0.01142211, 0.01142097, 0.01141894, 0.01141612, 0.01141512, 0.01141167, 0.01140985, 0.0114051, 0.01140146, 0.01139598, 0.01138893, 0.0113828, 0.01138079", \
                        "0.01142814, 0.01142788, 0.01142762, 0.01142683, 0.01142608, 0.01142495, 0.0114239, 0.011422, 0.01141935, 0.01141708, 0.01141509, 0.01141332, 0.01140866, 0.01140507, 0.01139967, 0.01139306, 0.01138743, 0.01138513" \
                    );
                }
                receiver_capacitance1_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.008747486, 0.008859019, 0.008963152, 0.009250318, 0.009474023, 0.009738502, 0.009923774, 0.01015941, 0.01035784, 0.01044659, 0.01051434, 0.01056, 0.01064016, 0.01069761, 0.01071596, 0.01074128, 0.01075324, 0.01076476", \
                        "0.009335109, 0.009389576, 0.009443866, 0.009610208, 0.009755053, 0.009942096, 0.01008278, 0.01027314, 0.01044399, 0.01053721, 0.01059376, 0.01063073, 0.01068564, 0.01072132, 0.0107561, 0.01077982, 0.01079105, 0.01080189", \
                        "0.009762058, 0.009783348, 0.009809, 0.009895947, 0.009987195, 0.01011114, 0.01021418, 0.01036287, 0.01050501, 0.01058614, 0.01063699, 0.01067101, 0.01071011, 0.01074279, 0.01077493, 0.01079701, 0.01080752, 0.01081768", \
                        "0.01043563, 0.01041576, 0.01040202, 0.01038486, 0.01039175, 0.01042326, 0.01046168, 0.01053266, 0.01061571, 0.01066953, 0.01070582, 0.01073135, 0.01077652, 0.010796, 0.01079807, 0.01081641, 0.01082526, 0.0108339", \
                        "0.01088253, 0.01083941, 0.01080444, 0.01072926, 0.01068911, 0.01066178, 0.01065825, 0.01067166, 0.01070703, 0.01073688, 0.01075951, 0.01077658, 0.01080916, 0.01082451, 0.01081285, 0.01082756, 0.01083479, 0.01084192", \
                        "0.01143195, 0.01137157, 0.01132223, 0.01120599, 0.01112412, 0.01103293, 0.01097418, 0.01091257, 0.01087522, 0.01086353, 0.01086051, 0.01086062, 0.01086581, 0.01086999, 0.01087325, 0.01084555, 0.01084917, 0.01085294", \
                        "0.01183148, 0.01173704, 0.01166113, 0.01149287, 0.01138799, 0.01127828, 0.01120324, 0.01110334, 0.01101965, 0.01097716, 0.01094657, 0.01093186, 0.01091216, 0.01090577, 0.01089994, 0.01089335, 0.01086127, 0.01086146", \
                        "0.01257714, 0.01242319, 0.01229663, 0.01200855, 0.01182629, 0.01164091, 0.01152383, 0.01138211, 0.01125728, 0.01118145, 0.01112961, 0.01109266, 0.01102393, 0.01099006, 0.01095829, 0.01093596, 0.01092366, 0.01090716", \
                        "0.01315898, 0.01297142, 0.01281315, 0.01244017, 0.01219608, 0.0119432, 0.01177955, 0.01158264, 0.01141619, 0.01132213, 0.01125889, 0.01121183, 0.01111708, 0.0110649, 0.01101119, 0.01097304, 0.0109536, 0.01093192", \
                        "0.01368176, 0.01347836, 0.01330126, 0.01286614, 0.01256922, 0.01225155, 0.01204381, 0.01178853, 0.01157134, 0.01145088, 0.01137284, 0.01131685, 0.01120436, 0.0111389, 0.0110663, 0.01101161, 0.01098413, 0.01095507", \
                        "0.01408521, 0.01388195, 0.01369931, 0.01323099, 0.01289773, 0.01253042, 0.01228497, 0.01197836, 0.01171389, 0.01156661, 0.01147195, 0.01140522, 0.01127591, 0.01120176, 0.01111575, 0.01104754, 0.01101235, 0.01097572", \
                        "0.01440383, 0.01420744, 0.014026, 0.01354538, 0.01318916, 0.01278401, 0.01250741, 0.01215597, 0.01184822, 0.0116754, 0.01156417, 0.01148612, 0.01133805, 0.01125597, 0.01116017, 0.01108097, 0.0110388, 0.01099499", \
                        "0.01461306, 0.01447458, 0.01430216, 0.01381732, 0.01344766, 0.01301558, 0.01271366, 0.01232327, 0.01197604, 0.0117792, 0.01165202, 0.01156275, 0.01139485, 0.01130416, 0.01120016, 0.01111213, 0.01106407, 0.01101322", \
                        "0.01475573, 0.01473312, 0.01468816, 0.01432944, 0.01394378, 0.01347816, 0.01313621, 0.01267569, 0.01225062, 0.01200399, 0.01184279, 0.01172896, 0.01151515, 0.0114026, 0.01127962, 0.01117655, 0.01111753, 0.01105259", \
                        "0.01477536, 0.01477224, 0.01476546, 0.01466526, 0.01434734, 0.01385907, 0.01349652, 0.01298858, 0.01250183, 0.01221254, 0.01202105, 0.01188481, 0.01162727, 0.01149203, 0.01134794, 0.01123202, 0.01116514, 0.01108902", \
                        "0.01478097, 0.01478021, 0.01477894, 0.01475896, 0.01464401, 0.01417989, 0.01380553, 0.01326769, 0.01273309, 0.01240748, 0.01218913, 0.01203253, 0.01173407, 0.01157665, 0.01141039, 0.01128098, 0.01120778, 0.01112276", \
                        "0.01478419, 0.01478377, 0.01478328, 0.0147788, 0.01474922, 0.0144774, 0.01407338, 0.01351754, 0.01294668, 0.01259227, 0.01234833, 0.01217392, 0.01183954, 0.01165796, 0.01146941, 0.01132559, 0.01124632, 0.01115406" \
                    );
                }
                receiver_capacitance2_fall ("del_17x18_inv_4") {
                    values ( \
                        "0.01043572, 0.01045007, 0.01046291, 0.01049756, 0.01051744, 0.01053536, 0.01054304, 0.01054433, 0.01053402, 0.01052204, 0.01051163, 0.01050307, 0.01048449, 0.01047518, 0.01046208, 0.01045339, 0.01044904, 0.01044469", \
                        "0.01084153, 0.01080868, 0.0107825, 0.01072561, 0.01069161, 0.01066076, 0.01063758, 0.0106072, 0.01057629, 0.01055511, 0.01053928, 0.01052768, 0.01050098, 0.01048597, 0.01046943, 0.01045691, 0.01045058, 0.01044419", \
                        "0.01128609, 0.01120165, 0.01113432, 0.0109869, 0.01089723, 0.0108086, 0.0107578, 0.01068955, 0.010631, 0.01059652, 0.01057299, 0.01055559, 0.01052052, 0.01050079, 0.01047921, 0.01046283, 0.01045453, 0.01044615", \
                        "0.01235607, 0.01215618, 0.01199473, 0.01163672, 0.01141686, 0.01119838, 0.01106348, 0.01090529, 0.01077926, 0.01070803, 0.01066265, 0.01063086, 0.0105708, 0.0105388, 0.01050466, 0.01047913, 0.01046626, 0.01045328", \
                        "0.01328871, 0.01302627, 0.01280156, 0.01227647, 0.01194124, 0.01160188, 0.01138988, 0.01113956, 0.01093585, 0.01083044, 0.01076078, 0.01071285, 0.01062492, 0.01057954, 0.01053231, 0.01049744, 0.01047989, 0.01046217", \
                        "0.01443888, 0.01430967, 0.01415606, 0.01357371, 0.01304653, 0.01248814, 0.01212593, 0.01168437, 0.01131594, 0.01111731, 0.0109934, 0.01091232, 0.01075594, 0.01067741, 0.01059772, 0.01054044, 0.01051202, 0.01048352", \
                        "0.01469979, 0.01466819, 0.01462308, 0.0143732, 0.01398783, 0.01330384, 0.01280338, 0.01220609, 0.01169212, 0.01140948, 0.01123118, 0.01110864, 0.01089072, 0.01077811, 0.01066472, 0.01058419, 0.01054464, 0.01050522", \
                        "0.01477652, 0.0147757, 0.0147742, 0.01475897, 0.01471129, 0.01451806, 0.01417289, 0.01333061, 0.01250472, 0.01205785, 0.01176825, 0.01156589, 0.01119411, 0.01100706, 0.01082129, 0.01068637, 0.01062058, 0.01055559", \
                        "0.01479043, 0.01479052, 0.01479055, 0.01479008, 0.01478643, 0.01475829, 0.01467207, 0.0142549, 0.01328391, 0.01265774, 0.01227539, 0.0120044, 0.01149655, 0.01123638, 0.01097786, 0.01078901, 0.01069697, 0.0106062", \
                        "0.01479767, 0.01479786, 0.01479803, 0.01479852, 0.01479876, 0.01479675, 0.01478416, 0.0146686, 0.01410354, 0.0133553, 0.01282382, 0.01248046, 0.0118344, 0.01149624, 0.0111496, 0.01090692, 0.01078494, 0.01066458", \
                        "0.01480165, 0.01480184, 0.01480205, 0.01480263, 0.01480316, 0.01480371, 0.01480258, 0.01477619, 0.01453731, 0.01400614, 0.01340046, 0.01293903, 0.01215876, 0.01174955, 0.0113241, 0.01101873, 0.01087256, 0.01072298", \
                        "0.01480318, 0.01480341, 0.01480364, 0.01480435, 0.01480499, 0.01480588, 0.01480643, 0.01480175, 0.01471386, 0.01441774, 0.01393929, 0.01343151, 0.01246921, 0.01199539, 0.01149596, 0.01113933, 0.01095945, 0.01078077", \
                        "0.01480377, 0.01480403, 0.01480427, 0.01480501, 0.0148057, 0.01480668, 0.01480751, 0.0148077, 0.01477815, 0.01463163, 0.01431801, 0.01389077, 0.01277044, 0.01223339, 0.01166479, 0.01124688, 0.01104517, 0.01083848", \
                        "0.01480423, 0.01480447, 0.01480469, 0.0148054, 0.01480607, 0.01480706, 0.01480796, 0.01480949, 0.01480903, 0.01478642, 0.01470062, 0.01451986, 0.01351239, 0.01275621, 0.01204113, 0.01150446, 0.01123513, 0.0109701", \
                        "0.01480433, 0.01480454, 0.01480475, 0.0148054, 0.01480601, 0.01480694, 0.0148078, 0.01480933, 0.01481122, 0.01480941, 0.01479092, 0.01473332, 0.0141459, 0.01330486, 0.01239816, 0.01175482, 0.01142647, 0.01109998", \
                        "0.01480444, 0.01480463, 0.01480481, 0.0148054, 0.01480596, 0.01480682, 0.01480762, 0.01480908, 0.01481108, 0.0148123, 0.01480957, 0.01479386, 0.01451015, 0.01384828, 0.01274197, 0.01199737, 0.01161378, 0.01122358", \
                        "0.01480437, 0.01480455, 0.01480471, 0.01480526, 0.01480576, 0.01480656, 0.01480731, 0.01480868, 0.0148106, 0.0148122, 0.0148128, 0.01480946, 0.01468515, 0.01425144, 0.01309802, 0.01223217, 0.01179705, 0.01134972" \
                    );
                }
                receiver_capacitance2_rise ("del_17x18_inv_4") {
                    values ( \
                        "0.01570357, 0.01522007, 0.01480135, 0.01385274, 0.0132409, 0.01260694, 0.01220391, 0.01172436, 0.01133651, 0.01113587, 0.01101207, 0.01092891, 0.01078293, 0.0107137, 0.01064413, 0.0105974, 0.01057522, 0.01055378", \
                        "0.01656601, 0.01645027, 0.0163077, 0.01565655, 0.01482014, 0.0137428, 0.01313338, 0.01241379, 0.01181874, 0.01150165, 0.01130588, 0.01117332, 0.01093935, 0.01082402, 0.01071071, 0.01063271, 0.01059549, 0.01055939", \
                        "0.01629415, 0.01626784, 0.01623511, 0.0160757, 0.01579906, 0.01506264, 0.01417465, 0.01307749, 0.01229234, 0.01186987, 0.01160604, 0.01142603, 0.01110642, 0.01094736, 0.01079004, 0.01068111, 0.01062894, 0.01057823", \
                        "0.01569986, 0.01571947, 0.015733, 0.01574876, 0.01573824, 0.01567977, 0.01554422, 0.01489932, 0.01342719, 0.01269453, 0.01228429, 0.01200288, 0.01149155, 0.01123629, 0.01098339, 0.01080447, 0.01071827, 0.01063416", \
                        "0.01528513, 0.01532799, 0.01536268, 0.01543724, 0.01547681, 0.01550258, 0.01550133, 0.01540923, 0.01477175, 0.01370499, 0.01296473, 0.01256429, 0.01187364, 0.011526, 0.011179, 0.01093182, 0.01081216, 0.01069502", \
                        "0.01476723, 0.01482743, 0.01487661, 0.01499248, 0.01507394, 0.01516459, 0.01522286, 0.01528318, 0.01530188, 0.01518534, 0.01482761, 0.01424853, 0.01273911, 0.0121777, 0.01162, 0.01122568, 0.01103103, 0.01083925", \
                        "0.01438127, 0.0144756, 0.01455138, 0.0147193, 0.01482393, 0.01493319, 0.01500784, 0.01510714, 0.01519363, 0.0152285, 0.01521122, 0.01509583, 0.01392689, 0.01283793, 0.01205299, 0.01151135, 0.01124757, 0.01098353", \
                        "0.01364912, 0.01380298, 0.01392944, 0.01421727, 0.01439931, 0.01458438, 0.01470118, 0.01484242, 0.01496657, 0.01504176, 0.01509287, 0.01512798, 0.01511323, 0.0146911, 0.01311662, 0.01215302, 0.01173038, 0.01130832", \
                        "0.01307319, 0.01326067, 0.01341886, 0.01379162, 0.01403552, 0.01428915, 0.01445156, 0.01464806, 0.01481394, 0.01490751, 0.01497028, 0.0150169, 0.01510709, 0.01510522, 0.01445811, 0.01280853, 0.01220021, 0.01162676", \
                        "0.01255408, 0.0127574, 0.01293442, 0.01336935, 0.01366611, 0.01398354, 0.01419107, 0.01444599, 0.01466269, 0.01478274, 0.01486038, 0.01491599, 0.01502739, 0.01508858, 0.0150198, 0.01387496, 0.01275789, 0.01198602", \
                        "0.01215288, 0.01235606, 0.01253865, 0.01300677, 0.0133399, 0.01370698, 0.01395224, 0.01425852, 0.01452254, 0.01466945, 0.01476378, 0.01483017, 0.01495858, 0.01503177, 0.01509346, 0.01466073, 0.01352454, 0.01233968", \
                        "0.01183578, 0.0120321, 0.01221347, 0.01269393, 0.01305039, 0.01345495, 0.01373138, 0.01408253, 0.01438985, 0.01456233, 0.01467324, 0.01475099, 0.01489826, 0.01497962, 0.01507068, 0.01497748, 0.01427795, 0.01270945", \
                        "0.01162766, 0.01176608, 0.01193844, 0.01242312, 0.01279264, 0.01322454, 0.01352628, 0.0139164, 0.01426322, 0.01445975, 0.01458663, 0.01467564, 0.0148428, 0.01493282, 0.01503519, 0.01506809, 0.01473519, 0.01317591", \
                        "0.01148656, 0.01150912, 0.01155402, 0.01191258, 0.01229812, 0.01276358, 0.01310537, 0.01356563, 0.01399036, 0.0142367, 0.01439765, 0.01451124, 0.0147244, 0.0148364, 0.01495843, 0.015057, 0.0150561, 0.01433773", \
                        "0.0114679, 0.01147097, 0.01147771, 0.01157774, 0.01189555, 0.01238366, 0.01274607, 0.01325377, 0.01374021, 0.01402923, 0.01422049, 0.01435652, 0.01461349, 0.01474823, 0.01489148, 0.01500611, 0.01506437, 0.01488696", \
                        "0.01146307, 0.01146377, 0.011465, 0.01148484, 0.01159967, 0.01206365, 0.01243787, 0.01297549, 0.0135098, 0.01383515, 0.0140533, 0.0142097, 0.01450764, 0.01466461, 0.01483011, 0.01495847, 0.0150299, 0.01504347", \
                        "0.01146031, 0.01146067, 0.01146112, 0.01146546, 0.01149494, 0.01176661, 0.0121705, 0.01272614, 0.01329672, 0.01365272, 0.01389463, 0.0140695, 0.0144056, 0.01458392, 0.01477176, 0.01491465, 0.01499301, 0.01506569" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_17x18_inv_4") {
                    values ( \
                        "0.01141973, 0.01288094, 0.01434505, 0.01906877, 0.02377257, 0.03136968, 0.03896122, 0.0541414, 0.07862053, 0.1031009, 0.1275804, 0.1520588, 0.2310138, 0.3099689, 0.4678757, 0.7225416, 0.9772047, 1.486533", \
                        "0.01141855, 0.01288259, 0.01434493, 0.01905722, 0.02377451, 0.03139374, 0.03897634, 0.05416335, 0.0786413, 0.1031206, 0.1275994, 0.1520769, 0.2310318, 0.3099867, 0.4678931, 0.7225585, 0.9772215, 1.48655", \
                        "0.01142113, 0.01288287, 0.01434432, 0.01906, 0.02377596, 0.03137936, 0.03899962, 0.05418475, 0.07866115, 0.1031395, 0.1276186, 0.1520928, 0.2310503, 0.3100041, 0.4679095, 0.7225752, 0.9772387, 1.486567", \
                        "0.01352894, 0.01463552, 0.01579665, 0.01976773, 0.0239879, 0.03137388, 0.03898, 0.0541719, 0.07870503, 0.1031769, 0.127657, 0.1521402, 0.2310946, 0.3100461, 0.4679526, 0.722615, 0.9772785, 1.486606", \
                        "0.01685532, 0.01772687, 0.01867472, 0.02210425, 0.02587718, 0.03243145, 0.03936862, 0.05418014, 0.07868053, 0.1032531, 0.1277223, 0.152195, 0.2311417, 0.3100863, 0.4679947, 0.7226576, 0.9773178, 1.486646", \
                        "0.02244461, 0.02393402, 0.02534636, 0.02948123, 0.03248212, 0.03780036, 0.04369779, 0.05659052, 0.07917257, 0.103204, 0.1277098, 0.1523326, 0.2312539, 0.3101741, 0.4680981, 0.7227566, 0.977415, 1.486737", \
                        "0.0271527, 0.02889048, 0.03052166, 0.03523852, 0.03941223, 0.04511448, 0.05013821, 0.06154495, 0.08221814, 0.1045823, 0.1280069, 0.1522098, 0.2314022, 0.3103348, 0.4681803, 0.7228576, 0.9775124, 1.486837", \
                        "0.036496, 0.03877442, 0.04090119, 0.0469901, 0.05224272, 0.05965176, 0.06617452, 0.07752755, 0.09457764, 0.1139064, 0.1347245, 0.1565671, 0.231579, 0.3102879, 0.4684864, 0.7230892, 0.9777134, 1.487061", \
                        "0.04421974, 0.04700473, 0.04959717, 0.05698504, 0.06332541, 0.07212769, 0.07977181, 0.0930342, 0.1110042, 0.1279034, 0.1464789, 0.1663565, 0.2361121, 0.3111671, 0.4688156, 0.7233837, 0.9779359, 1.48731", \
                        "0.05184144, 0.0551093, 0.05817943, 0.0669243, 0.07440313, 0.08476129, 0.09373224, 0.1089941, 0.1295481, 0.1471595, 0.1637741, 0.1816618, 0.2460659, 0.3167969, 0.4685371, 0.723719, 0.9781734, 1.487606", \
                        "0.05864074, 0.06229716, 0.06575519, 0.07566722, 0.08421695, 0.09605055, 0.1062395, 0.1235048, 0.146347, 0.1658715, 0.183331, 0.1997356, 0.2594132, 0.3261561, 0.4717133, 0.7234155, 0.9785791, 1.487879", \
                        "0.06491528, 0.06889343, 0.07265638, 0.08357547, 0.09306137, 0.1062465, 0.117597, 0.1367992, 0.1619817, 0.1832104, 0.2020555, 0.2194239, 0.2751691, 0.3383268, 0.4781038, 0.7244731, 0.978907, 1.488208", \
                        "0.07082211, 0.07509105, 0.07912502, 0.09087796, 0.1012038, 0.1156114, 0.1280684, 0.1490923, 0.1765947, 0.1995385, 0.2197547, 0.2382512, 0.2927179, 0.3527045, 0.4869138, 0.7257289, 0.979121, 1.488296", \
                        "0.08367441, 0.08840474, 0.09291043, 0.1062599, 0.1180951, 0.1349251, 0.149616, 0.1745538, 0.2070187, 0.2338905, 0.2573552, 0.2785197, 0.3373522, 0.3915326, 0.5143936, 0.7388111, 0.9809212, 1.489438", \
                        "0.09583511, 0.1009206, 0.1057721, 0.1203022, 0.1333677, 0.1520778, 0.1686291, 0.1970183, 0.2341269, 0.2647041, 0.2911916, 0.315026, 0.3801944, 0.4356851, 0.5491258, 0.7605339, 0.9923166, 1.490153", \
                        "0.1076359, 0.1129724, 0.1181201, 0.133556, 0.1475769, 0.1678831, 0.1859889, 0.2173272, 0.258653, 0.2927129, 0.3222193, 0.3485388, 0.4201113, 0.4801211, 0.5891125, 0.7886625, 1.010667, 1.491534", \
                        "0.1191903, 0.1247367, 0.1300967, 0.1462624, 0.1610914, 0.1826834, 0.2020995, 0.2360438, 0.281176, 0.3185904, 0.350936, 0.3797742, 0.4575608, 0.52195, 0.6324521, 0.8217007, 1.034567, 1.501168" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
