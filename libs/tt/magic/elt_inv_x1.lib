/* elt_inv_x1_magic_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x1_magic_tt") {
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
            capacitance : 0.00342032;
            fall_capacitance : 0.003420279;
            rise_capacitance : 0.00342032;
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
                        "0.007451027, 0.008200376, 0.008803543, 0.01029292, 0.0110195, 0.01173891, 0.01363945, 0.01552247, 0.01739696, 0.0192533, 0.02424225, 0.02922214, 0.03917138, 0.05244663, 0.06571807, 0.09225648, 0.1631144, 0.2339696", \
                        "0.008702704, 0.009702128, 0.01057683, 0.01253818, 0.01338555, 0.01414712, 0.0160476, 0.01793305, 0.01980946, 0.02168039, 0.02666202, 0.031614, 0.04156479, 0.05484131, 0.06811308, 0.09465267, 0.1655101, 0.2363669", \
                        "0.009548147, 0.01075918, 0.01181952, 0.01419144, 0.01521252, 0.01615845, 0.0184155, 0.02036519, 0.0222392, 0.02410891, 0.02908928, 0.03406033, 0.04396456, 0.0572403, 0.07051204, 0.09705068, 0.1679096, 0.2387652", \
                        "0.01069602, 0.01231126, 0.01372865, 0.01689764, 0.01825789, 0.01951396, 0.02249781, 0.025105, 0.02745191, 0.02960719, 0.03472184, 0.03968355, 0.04960445, 0.06278605, 0.07605435, 0.102588, 0.1734424, 0.2442968", \
                        "0.01121207, 0.01316231, 0.01487619, 0.01871353, 0.02035864, 0.02187738, 0.02549468, 0.02863251, 0.03144735, 0.03402662, 0.04009617, 0.04534648, 0.05524527, 0.06847464, 0.081609, 0.1081352, 0.178981, 0.2498317", \
                        "0.01118731, 0.01378088, 0.01606474, 0.02118299, 0.02338007, 0.02540628, 0.03019946, 0.0343876, 0.03811419, 0.04151678, 0.0494861, 0.05635891, 0.06809069, 0.08151749, 0.09471847, 0.1209641, 0.1917749, 0.2626101", \
                        "0.01017521, 0.01331709, 0.01607993, 0.02227492, 0.0249349, 0.02738511, 0.03318937, 0.03822436, 0.04271598, 0.0468135, 0.05642777, 0.06466062, 0.07867098, 0.09427238, 0.1078038, 0.1341817, 0.2046029, 0.275411", \
                        "0.005837252, 0.01005624, 0.01375555, 0.02204165, 0.02559327, 0.02886969, 0.03661879, 0.04332484, 0.04930929, 0.05475153, 0.06743635, 0.07829435, 0.0967642, 0.1171565, 0.1346343, 0.1643122, 0.2347867, 0.3050047", \
                        "-0.0001315263, 0.005009545, 0.009516302, 0.01959012, 0.02390407, 0.02788037, 0.03727038, 0.04539399, 0.05263575, 0.05922376, 0.07454574, 0.08764434, 0.1097349, 0.134257, 0.1551376, 0.1904997, 0.2649424, 0.3353934", \
                        "-0.008215961, -0.002128946, 0.003206965, 0.01511492, 0.02020649, 0.0248964, 0.03597478, 0.04554116, 0.05406822, 0.06181948, 0.07982516, 0.09517862, 0.1210563, 0.1495658, 0.1740231, 0.2151316, 0.2995714, 0.3701188", \
                        "-0.01716044, -0.01022737, -0.004148512, 0.009421189, 0.01522462, 0.02056546, 0.03316774, 0.04404982, 0.05373523, 0.06253171, 0.08296849, 0.1003817, 0.1296771, 0.161887, 0.1894704, 0.2357536, 0.330573, 0.4049758", \
                        "-0.03675244, -0.02832912, -0.02092604, -0.004398995, 0.002662563, 0.009171113, 0.02451482, 0.0377447, 0.04952194, 0.06018729, 0.08496355, 0.1060399, 0.1414528, 0.180293, 0.2132677, 0.2686731, 0.3821422, 0.470305", \
                        "-0.0611576, -0.05125207, -0.04253466, -0.02303803, -0.01468288, -0.007001294, 0.01113011, 0.02677255, 0.04067591, 0.05328808, 0.08249567, 0.1073107, 0.1489385, 0.1945102, 0.2331471, 0.2979336, 0.4300714, 0.5324059", \
                        "-0.08681522, -0.07561943, -0.0657474, -0.04360861, -0.03410998, -0.02537139, -0.004724818, 0.01308887, 0.02892035, 0.04326669, 0.07652483, 0.1047341, 0.1520172, 0.2036753, 0.2474133, 0.3206842, 0.4696679, 0.5847784", \
                        "-0.113353, -0.1010067, -0.09010184, -0.06557319, -0.05503833, -0.04532536, -0.02238182, -0.002562992, 0.01504195, 0.03099434, 0.06796757, 0.0993598, 0.1518282, 0.2091449, 0.2576157, 0.3386874, 0.5027417, 0.6300606", \
                        "-0.1405483, -0.1271615, -0.1153114, -0.08859475, -0.07708297, -0.06648175, -0.04140318, -0.01973319, -0.000472189, 0.01698997, 0.05746545, 0.09176951, 0.1491245, 0.2117525, 0.2646746, 0.3530272, 0.5316362, 0.6698414" \
                    );
                }
                cell_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.02293502, 0.02654423, 0.03008538, 0.03931372, 0.0438339, 0.0483067, 0.06006513, 0.07162795, 0.08305563, 0.09438756, 0.1243489, 0.1540558, 0.2131086, 0.2916199, 0.3699679, 0.5264622, 0.9439446, 1.361267", \
                        "0.02551548, 0.02898392, 0.03240946, 0.04140756, 0.04584673, 0.05025862, 0.0619312, 0.07347287, 0.0849149, 0.09627908, 0.126354, 0.1561732, 0.2154043, 0.294074, 0.3725258, 0.5291462, 0.9467708, 1.364154", \
                        "0.02837309, 0.03175758, 0.03511139, 0.04396257, 0.04834739, 0.05270749, 0.06427239, 0.07575012, 0.08716307, 0.0985163, 0.1286112, 0.1584771, 0.2178122, 0.2965934, 0.3751264, 0.5318521, 0.9496073, 1.367044", \
                        "0.03532127, 0.03857654, 0.04182738, 0.05046883, 0.05476927, 0.05905737, 0.07046303, 0.08181418, 0.09312558, 0.1043999, 0.1344071, 0.1642725, 0.2236849, 0.3026048, 0.3812599, 0.5381645, 0.9561677, 1.373719", \
                        "0.04208059, 0.04564371, 0.04881738, 0.05731442, 0.06156053, 0.06580226, 0.07710259, 0.08836908, 0.09961337, 0.1108313, 0.1407004, 0.170486, 0.2298793, 0.3088369, 0.3875504, 0.5445705, 0.9627618, 1.380411", \
                        "0.05449306, 0.0593463, 0.06367517, 0.07356014, 0.07771452, 0.08187303, 0.09300527, 0.104142, 0.1152793, 0.1264088, 0.156084, 0.1857196, 0.2448579, 0.3237547, 0.4024842, 0.5596087, 0.9780769, 1.395899", \
                        "0.06512257, 0.07095115, 0.0761322, 0.08793893, 0.09308617, 0.09788111, 0.1092616, 0.1203002, 0.1313589, 0.1424617, 0.171967, 0.2014918, 0.2604952, 0.3391362, 0.417827, 0.5749381, 0.9935261, 1.411463", \
                        "0.08594289, 0.09366317, 0.1005161, 0.1160732, 0.1228268, 0.1290877, 0.1440413, 0.1571664, 0.1690085, 0.1799587, 0.2092566, 0.2386039, 0.2973467, 0.3757818, 0.4541886, 0.6109544, 1.02953, 1.447583", \
                        "0.1039657, 0.1132078, 0.1214381, 0.1401504, 0.1482667, 0.1557881, 0.1737226, 0.1893988, 0.2035027, 0.2164247, 0.2469814, 0.2761899, 0.3347264, 0.4129664, 0.4912303, 0.6477565, 1.065908, 1.483966", \
                        "0.1229267, 0.1335926, 0.1431385, 0.1649392, 0.1744206, 0.1832147, 0.204163, 0.2224617, 0.2388882, 0.2539143, 0.2892213, 0.3197777, 0.3781029, 0.4561396, 0.5342594, 0.6906174, 1.108176, 1.52614", \
                        "0.1407418, 0.1525729, 0.1632197, 0.1876639, 0.198336, 0.208243, 0.2318822, 0.2525315, 0.2710631, 0.2879913, 0.327709, 0.3619741, 0.4216776, 0.4995387, 0.5775319, 0.7337066, 1.150995, 1.56849", \
                        "0.1743635, 0.1880429, 0.2004448, 0.2292207, 0.2418831, 0.2536847, 0.2819461, 0.3067031, 0.3289384, 0.3492602, 0.3968528, 0.4377788, 0.507406, 0.5867172, 0.6644731, 0.820293, 1.237069, 1.654114", \
                        "0.2111864, 0.2265135, 0.2404862, 0.273185, 0.287683, 0.3012459, 0.333917, 0.3626679, 0.3885683, 0.41227, 0.467821, 0.5155464, 0.5964868, 0.686384, 0.7651063, 0.9205454, 1.336681, 1.753448", \
                        "0.2467653, 0.2634415, 0.2786857, 0.3145718, 0.330581, 0.3456071, 0.3819626, 0.4141425, 0.4432123, 0.4698761, 0.532477, 0.5863065, 0.6775139, 0.7785246, 0.8651185, 1.021096, 1.436683, 1.853114", \
                        "0.28152, 0.2993391, 0.3156837, 0.3542755, 0.3715643, 0.387839, 0.4273616, 0.4625038, 0.4943633, 0.5236605, 0.5925952, 0.6519617, 0.7525893, 0.8639132, 0.9591152, 1.121888, 1.536894, 1.952956", \
                        "0.3156694, 0.3345125, 0.3517973, 0.3927686, 0.411178, 0.4285362, 0.4708392, 0.5086125, 0.5429441, 0.5745872, 0.6492821, 0.7137466, 0.8231372, 0.9440471, 1.047341, 1.222297, 1.637298, 2.053086" \
                    );
                }
                fall_transition ("del_16x18_inv_1") {
                    values ( \
                        "0.003254108, 0.003738001, 0.004276182, 0.005853543, 0.006687208, 0.007540558, 0.009955331, 0.01237969, 0.01480557, 0.01724242, 0.0237104, 0.03017965, 0.04312008, 0.06039928, 0.07767881, 0.1122371, 0.2045173, 0.2967981", \
                        "0.004408012, 0.005076327, 0.005684245, 0.006973092, 0.007667146, 0.008397186, 0.01046416, 0.01264911, 0.01491925, 0.01724627, 0.023709, 0.03019583, 0.04313846, 0.06041456, 0.07768941, 0.1122489, 0.2045276, 0.2968083", \
                        "0.005363565, 0.006126788, 0.006820264, 0.008448988, 0.009150386, 0.009760479, 0.01156808, 0.01353819, 0.01561873, 0.01777902, 0.02382835, 0.03018634, 0.04315739, 0.06042087, 0.07770611, 0.1122564, 0.2045389, 0.2968187", \
                        "0.007404113, 0.008356306, 0.009215281, 0.01121955, 0.01211089, 0.01295, 0.01498804, 0.01675531, 0.01844909, 0.02026477, 0.02553463, 0.03121614, 0.04332796, 0.06047919, 0.07775043, 0.1122965, 0.2045665, 0.296839", \
                        "0.009271102, 0.0103914, 0.01139552, 0.0137228, 0.01474575, 0.01571796, 0.01804562, 0.0201378, 0.0220394, 0.02378802, 0.028372, 0.0334721, 0.04464352, 0.06075263, 0.07779404, 0.1123401, 0.2046, 0.2968736", \
                        "0.01313284, 0.0145938, 0.01588424, 0.0188319, 0.02012808, 0.0213409, 0.02426659, 0.02684616, 0.02921221, 0.03140705, 0.03662787, 0.04119511, 0.05048809, 0.06458115, 0.0798464, 0.112734, 0.2046888, 0.2969301", \
                        "0.01662823, 0.01837536, 0.01991227, 0.02340019, 0.02492425, 0.02634292, 0.02975814, 0.03278428, 0.03553963, 0.03809229, 0.0441131, 0.04941819, 0.05861365, 0.07096899, 0.08479507, 0.1151053, 0.2047718, 0.2970007", \
                        "0.02392932, 0.02622795, 0.02824232, 0.03276993, 0.03473453, 0.03655688, 0.04091843, 0.04476634, 0.04823555, 0.05144925, 0.05909473, 0.06577345, 0.07725213, 0.09034224, 0.1019469, 0.1275446, 0.2079909, 0.2972804", \
                        "0.03061018, 0.0333688, 0.03579018, 0.04120236, 0.04353152, 0.04569857, 0.0508571, 0.0553751, 0.05947425, 0.06323443, 0.07218148, 0.07997907, 0.09342728, 0.108591, 0.1218657, 0.1453363, 0.2178444, 0.300942", \
                        "0.03783133, 0.04107689, 0.04390016, 0.05021108, 0.05291348, 0.05542536, 0.06137965, 0.06661441, 0.07130457, 0.07565214, 0.08588188, 0.09479592, 0.11017, 0.1275483, 0.1425511, 0.168616, 0.2342029, 0.3112628", \
                        "0.04468834, 0.0483586, 0.051565, 0.05868217, 0.06174086, 0.06455019, 0.07123758, 0.07709431, 0.08236481, 0.0871952, 0.09857059, 0.108514, 0.1256137, 0.1448853, 0.1614781, 0.1902732, 0.2542233, 0.3257569", \
                        "0.05763951, 0.062102, 0.06597964, 0.07457772, 0.07823241, 0.08163054, 0.08962025, 0.09657921, 0.1028016, 0.1085502, 0.1220201, 0.1337028, 0.1537906, 0.1763771, 0.1959464, 0.2296443, 0.3005672, 0.3633363", \
                        "0.07167528, 0.07692732, 0.08150336, 0.09164456, 0.09594438, 0.09991185, 0.1092636, 0.1173618, 0.124609, 0.1312283, 0.1467605, 0.1602408, 0.1832784, 0.2092261, 0.2316801, 0.2702058, 0.3510101, 0.4160631", \
                        "0.08505967, 0.09101205, 0.09621956, 0.107757, 0.1126553, 0.1171666, 0.1277608, 0.1368982, 0.1450367, 0.1525111, 0.169954, 0.1849717, 0.2107238, 0.2396301, 0.264606, 0.3074318, 0.3970596, 0.4688453", \
                        "0.09795183, 0.1045414, 0.110322, 0.1231664, 0.1285977, 0.1336412, 0.1454038, 0.1555232, 0.1645542, 0.1727573, 0.1919052, 0.2084804, 0.2366521, 0.2682235, 0.2954763, 0.342187, 0.4403007, 0.5178942", \
                        "0.110483, 0.1176334, 0.1239386, 0.1380019, 0.1440024, 0.1494631, 0.1623624, 0.1734142, 0.183258, 0.1922225, 0.2130463, 0.2309482, 0.2614463, 0.2954648, 0.3248691, 0.3751646, 0.4806808, 0.5642672" \
                    );
                }
                receiver_capacitance1_fall ("del_16x18_inv_1") {
                    values ( \
                        "0.002782274, 0.002788968, 0.002794712, 0.002810106, 0.002817635, 0.002824542, 0.002840388, 0.00285315, 0.002863536, 0.002872091, 0.002888785, 0.002899887, 0.002913592, 0.002923676, 0.002929615, 0.002936281, 0.002943338, 0.002946084", \
                        "0.002848102, 0.002852129, 0.002855494, 0.00286224, 0.002864856, 0.002866934, 0.002875148, 0.002882481, 0.00288876, 0.002894186, 0.002905533, 0.002913694, 0.002924501, 0.002932996, 0.00293822, 0.002944285, 0.002959847, 0.002953587", \
                        "0.002880477, 0.002883316, 0.002885714, 0.002890459, 0.002892213, 0.00289364, 0.002896187, 0.002899878, 0.002904108, 0.002907835, 0.002915944, 0.0029221, 0.002930728, 0.002937911, 0.002942508, 0.002948018, 0.002954271, 0.002956826", \
                        "0.002916462, 0.002918039, 0.002919414, 0.002922175, 0.002923222, 0.002924097, 0.002925622, 0.002926421, 0.002926866, 0.002926821, 0.002930402, 0.002933979, 0.002939422, 0.00294443, 0.002947893, 0.002952328, 0.002957753, 0.002960093", \
                        "0.002934114, 0.002935108, 0.002935998, 0.002937786, 0.00293849, 0.002939093, 0.002940073, 0.002940615, 0.002940837, 0.002940796, 0.002939908, 0.002941109, 0.002944823, 0.002948453, 0.002951114, 0.002954718, 0.002959439, 0.002961581", \
                        "0.002953916, 0.002954224, 0.002954511, 0.002955175, 0.00295545, 0.002955689, 0.002956099, 0.002956338, 0.002956444, 0.002956441, 0.002955842, 0.002954865, 0.002952384, 0.00295416, 0.002958538, 0.002958043, 0.002961516, 0.00296327", \
                        "0.002963516, 0.002963552, 0.002964778, 0.002963782, 0.002963868, 0.002963944, 0.002964077, 0.00296415, 0.002964166, 0.002965657, 0.002963558, 0.002962789, 0.002960871, 0.002957747, 0.002958579, 0.002960152, 0.002962753, 0.002964195", \
                        "0.002974201, 0.002974019, 0.002973857, 0.002973565, 0.00297344, 0.002973324, 0.002973102, 0.002972906, 0.002972723, 0.002972545, 0.002971994, 0.002971423, 0.002970202, 0.00296813, 0.002965891, 0.00296315, 0.002964561, 0.00296549", \
                        "0.002979267, 0.002979027, 0.002979763, 0.002978358, 0.002979245, 0.002977978, 0.002977628, 0.002977328, 0.002977062, 0.002976819, 0.002976258, 0.002978349, 0.002974795, 0.00297317, 0.00297154, 0.002968185, 0.002965735, 0.002966338", \
                        "0.002982665, 0.002982414, 0.002982179, 0.00298168, 0.002981456, 0.002981246, 0.002980823, 0.002980457, 0.002980131, 0.002979834, 0.002979215, 0.002978685, 0.00297776, 0.002976416, 0.002975119, 0.002972585, 0.002966886, 0.002967059", \
                        "0.002984805, 0.002984557, 0.002984324, 0.002983815, 0.002983584, 0.002983366, 0.002982916, 0.002982521, 0.002982167, 0.002981845, 0.0029812, 0.002980658, 0.002979746, 0.002978559, 0.002977466, 0.002975391, 0.002970372, 0.002967619", \
                        "0.002987762, 0.002987511, 0.002987277, 0.002986744, 0.002986498, 0.002986263, 0.002985763, 0.002985312, 0.002984899, 0.002984514, 0.002983776, 0.002983219, 0.002982319, 0.002981303, 0.002980424, 0.002978858, 0.002974609, 0.002971293", \
                        "0.002989884, 0.00298966, 0.002989445, 0.002988949, 0.002988717, 0.002988494, 0.002988006, 0.002987565, 0.002987157, 0.002986785, 0.002986021, 0.002985384, 0.00298633, 0.002983249, 0.002982396, 0.002981006, 0.002977434, 0.002974798", \
                        "0.002991212, 0.00299101, 0.002990815, 0.002990362, 0.002990148, 0.002989942, 0.002989481, 0.002989059, 0.002988668, 0.002988301, 0.002987546, 0.0029869, 0.002985831, 0.002986931, 0.002983944, 0.00298254, 0.002979431, 0.002982007", \
                        "0.00299212, 0.002991936, 0.002991758, 0.002991342, 0.002991144, 0.002990953, 0.002990521, 0.00299012, 0.002989746, 0.002989395, 0.002989547, 0.00298802, 0.002986945, 0.002985932, 0.002985108, 0.002983789, 0.002980922, 0.002981925", \
                        "0.002992781, 0.002992612, 0.002992447, 0.002992062, 0.002991879, 0.0029917, 0.002991294, 0.002990915, 0.002990559, 0.002990223, 0.002989507, 0.002988882, 0.00298782, 0.002986831, 0.002986026, 0.002984748, 0.002982113, 0.002982801" \
                    );
                }
                receiver_capacitance1_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.002334282, 0.002399311, 0.002450982, 0.00254483, 0.002576247, 0.002601131, 0.002646984, 0.00267536, 0.002694219, 0.002703747, 0.002727472, 0.002740824, 0.002755238, 0.002764648, 0.002769788, 0.002775244, 0.002780691, 0.002782726", \
                        "0.002451276, 0.00248968, 0.002523282, 0.002590769, 0.002615118, 0.002635013, 0.002673179, 0.002697813, 0.002716302, 0.002726804, 0.002746341, 0.002753224, 0.002766484, 0.002775211, 0.002779999, 0.002785097, 0.002797634, 0.002792112", \
                        "0.002541443, 0.002562137, 0.002582692, 0.002629087, 0.002647257, 0.002662622, 0.002693301, 0.002713937, 0.002728476, 0.002741722, 0.00275683, 0.002770237, 0.002772366, 0.002780372, 0.002784794, 0.002789526, 0.002794288, 0.002796077", \
                        "0.002691247, 0.002687559, 0.002688857, 0.00270112, 0.002708331, 0.002715271, 0.002731229, 0.00274347, 0.002752811, 0.002760034, 0.002772829, 0.002780304, 0.002788077, 0.002787113, 0.002790699, 0.002794596, 0.002798579, 0.002800091", \
                        "0.00279338, 0.002776123, 0.002766174, 0.002756727, 0.002756307, 0.002757109, 0.002762671, 0.00276799, 0.002772798, 0.002776917, 0.002784996, 0.002790152, 0.002795917, 0.002799212, 0.002794481, 0.002797564, 0.002800785, 0.002802026", \
                        "0.002927163, 0.002900225, 0.002880977, 0.002847247, 0.002836578, 0.002829355, 0.002817927, 0.002813129, 0.002810302, 0.002808859, 0.002807804, 0.002808085, 0.002809099, 0.002809893, 0.002810071, 0.002802457, 0.002803959, 0.002804586", \
                        "0.003015546, 0.002976218, 0.002950311, 0.002909358, 0.002895639, 0.00288501, 0.002863765, 0.002851027, 0.002842151, 0.002835736, 0.002827679, 0.002823448, 0.002819905, 0.002818057, 0.002817005, 0.002815322, 0.002806537, 0.002806507", \
                        "0.00318148, 0.003114823, 0.003070122, 0.003001233, 0.002979847, 0.00296365, 0.002933988, 0.002914702, 0.002900608, 0.002889874, 0.002870047, 0.002857927, 0.002845663, 0.002836844, 0.002832138, 0.002826978, 0.002820402, 0.002810304", \
                        "0.003316654, 0.003230695, 0.003171261, 0.003076638, 0.003047499, 0.003025773, 0.002983848, 0.002957976, 0.002939892, 0.002926437, 0.002902001, 0.002886144, 0.002866573, 0.002853804, 0.002845765, 0.002837009, 0.002827246, 0.002822491", \
                        "0.003444882, 0.003344826, 0.00327301, 0.003154804, 0.003117548, 0.003088473, 0.003035024, 0.003001215, 0.002977795, 0.002960521, 0.002930366, 0.002911625, 0.002888033, 0.002869706, 0.002859982, 0.002847542, 0.002833973, 0.002827975", \
                        "0.003549855, 0.0034423, 0.003362154, 0.00322559, 0.003181499, 0.003146778, 0.003082287, 0.003041103, 0.003012462, 0.002991336, 0.002954803, 0.002932691, 0.002907718, 0.002884839, 0.002872765, 0.002857306, 0.002840078, 0.002832753", \
                        "0.003709911, 0.003598286, 0.00351031, 0.003349693, 0.00329522, 0.003251506, 0.003168523, 0.00311446, 0.003076333, 0.003048038, 0.002998958, 0.002969561, 0.002935267, 0.002909867, 0.002893737, 0.002873582, 0.002851247, 0.00284125", \
                        "0.003813258, 0.003735633, 0.003642805, 0.003469445, 0.003407406, 0.003356513, 0.003257344, 0.003191039, 0.003143661, 0.003108115, 0.003045808, 0.003008252, 0.002964762, 0.00293365, 0.002914675, 0.002891161, 0.002862989, 0.002850112", \
                        "0.003833455, 0.003814575, 0.003752476, 0.003569231, 0.003503158, 0.003447661, 0.003336854, 0.003260838, 0.003205665, 0.003163841, 0.003089699, 0.003045085, 0.002992111, 0.002954899, 0.002932777, 0.002906206, 0.002873728, 0.00285835", \
                        "0.003836874, 0.003833374, 0.003815462, 0.003653437, 0.003585172, 0.003527194, 0.003408375, 0.003324793, 0.003263152, 0.003215924, 0.003131226, 0.003079128, 0.003018155, 0.002974848, 0.00294938, 0.002919556, 0.002882371, 0.002866089", \
                        "0.003837969, 0.00383718, 0.003833061, 0.003730987, 0.003656539, 0.003596896, 0.003472914, 0.003383567, 0.003316637, 0.003264794, 0.003170709, 0.003112205, 0.003043214, 0.002993984, 0.002965108, 0.002931805, 0.002891547, 0.002873365" \
                    );
                }
                receiver_capacitance2_fall ("del_16x18_inv_1") {
                    values ( \
                        "0.002709214, 0.002717741, 0.002723778, 0.002731702, 0.002733228, 0.002733944, 0.002733761, 0.002732321, 0.002730568, 0.002728832, 0.002724897, 0.002721989, 0.002718196, 0.002715307, 0.00271358, 0.002711622, 0.002709524, 0.002708697", \
                        "0.002785037, 0.002774433, 0.002767702, 0.002757712, 0.002754635, 0.002752357, 0.002746764, 0.002742574, 0.002739193, 0.002736371, 0.00273067, 0.00272669, 0.002721541, 0.002717577, 0.002715174, 0.002712412, 0.002709636, 0.00270822", \
                        "0.002868543, 0.00283897, 0.00281983, 0.002791072, 0.00278251, 0.002775988, 0.002764574, 0.002756493, 0.002750671, 0.002746191, 0.002737887, 0.002732469, 0.002725699, 0.002720571, 0.002717471, 0.002713898, 0.002710005, 0.002708454", \
                        "0.003074668, 0.003000309, 0.002951884, 0.002878895, 0.002857312, 0.002840879, 0.002811627, 0.002793808, 0.002781695, 0.002773166, 0.002757293, 0.002747758, 0.002736538, 0.002728392, 0.002723562, 0.00271806, 0.002712116, 0.002709753", \
                        "0.003272578, 0.003160718, 0.003085855, 0.002971052, 0.002936781, 0.002910618, 0.002863837, 0.002835149, 0.002815782, 0.002801879, 0.002778671, 0.002764488, 0.002748313, 0.002736946, 0.002730316, 0.002722822, 0.002714722, 0.002711498", \
                        "0.003631199, 0.003489035, 0.003369459, 0.003177432, 0.00311756, 0.003071173, 0.002986901, 0.002934513, 0.002898811, 0.002872933, 0.002829414, 0.002804391, 0.002776822, 0.002757401, 0.002746367, 0.002734034, 0.002720998, 0.002715841", \
                        "0.003780659, 0.003710439, 0.003613399, 0.003365843, 0.003285405, 0.003222788, 0.003106561, 0.003032824, 0.00298203, 0.002944624, 0.002882133, 0.002845725, 0.002805362, 0.002778496, 0.002762746, 0.002745479, 0.002727384, 0.002720287", \
                        "0.003834434, 0.003829234, 0.003815602, 0.003715488, 0.003635554, 0.003549169, 0.00336004, 0.003245298, 0.003165269, 0.003105665, 0.003002451, 0.002941493, 0.002872894, 0.002826405, 0.002800525, 0.002772264, 0.002742236, 0.002730602", \
                        "0.003839406, 0.003839154, 0.003837984, 0.003818968, 0.003793517, 0.003754941, 0.003604383, 0.003446635, 0.00333382, 0.003255083, 0.003117732, 0.003034816, 0.002940043, 0.00287494, 0.002838231, 0.002798504, 0.002757195, 0.002740984", \
                        "0.003841442, 0.003841525, 0.003841544, 0.003839429, 0.003834745, 0.003825201, 0.003765553, 0.003658283, 0.003532578, 0.003421812, 0.003242789, 0.003137917, 0.003015728, 0.002930414, 0.002881842, 0.002828747, 0.00277442, 0.002752951", \
                        "0.003842532, 0.003842655, 0.003842758, 0.003842739, 0.003842065, 0.003840141, 0.0038216, 0.003771851, 0.003689887, 0.00358998, 0.003362676, 0.003235756, 0.003089074, 0.002984915, 0.002925026, 0.002859068, 0.00279101, 0.002764925", \
                        "0.003843254, 0.003843407, 0.003843545, 0.003843869, 0.003843995, 0.003844056, 0.003842915, 0.003835845, 0.003816082, 0.003778851, 0.003608065, 0.003427536, 0.003228009, 0.003090318, 0.003009494, 0.002919162, 0.002824516, 0.002788139", \
                        "0.003843405, 0.003843553, 0.003843692, 0.003844028, 0.00384418, 0.003844323, 0.003844593, 0.003844243, 0.003841652, 0.003834034, 0.003769792, 0.003641628, 0.003380796, 0.003205168, 0.003103124, 0.002986982, 0.002863065, 0.002814789", \
                        "0.003843448, 0.003843582, 0.003843712, 0.003844028, 0.003844175, 0.003844315, 0.003844645, 0.00384489, 0.003844796, 0.00384364, 0.003824725, 0.003763916, 0.003543359, 0.003313873, 0.003192251, 0.003052831, 0.002901227, 0.002841467", \
                        "0.003843483, 0.003843607, 0.003843726, 0.003844019, 0.003844157, 0.003844289, 0.003844609, 0.003844894, 0.003845114, 0.003845123, 0.003840344, 0.003815989, 0.003674863, 0.0034264, 0.00327748, 0.003116597, 0.002938893, 0.002868055", \
                        "0.003843469, 0.003843584, 0.003843693, 0.003843966, 0.003844095, 0.00384422, 0.003844523, 0.0038448, 0.003845049, 0.003845248, 0.003844393, 0.003835562, 0.00375681, 0.003543249, 0.003362056, 0.00317829, 0.002975953, 0.00289431" \
                    );
                }
                receiver_capacitance2_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.003836666, 0.003622343, 0.003477072, 0.003248342, 0.003178945, 0.003125818, 0.003030911, 0.002973268, 0.002934819, 0.002907815, 0.002862541, 0.002837099, 0.002809572, 0.002791514, 0.002781608, 0.002771046, 0.00276044, 0.002756456", \
                        "0.00425192, 0.004101831, 0.00391216, 0.003527051, 0.003422289, 0.003342298, 0.003197642, 0.003108257, 0.003047792, 0.003004275, 0.002931877, 0.002891149, 0.002845962, 0.002815995, 0.002799441, 0.002781688, 0.002763941, 0.002756994", \
                        "0.004244401, 0.004207308, 0.004147601, 0.003861252, 0.003694504, 0.003561349, 0.003358383, 0.003240152, 0.003159617, 0.003101216, 0.003003018, 0.002946681, 0.002885132, 0.002843537, 0.002820437, 0.002795576, 0.002770367, 0.002760833", \
                        "0.004119477, 0.004122852, 0.004120842, 0.00409557, 0.004066349, 0.004020203, 0.003813513, 0.003572202, 0.003413491, 0.003318263, 0.00316464, 0.003075474, 0.002975858, 0.002909223, 0.002871428, 0.002830484, 0.002788682, 0.002772799", \
                        "0.004025228, 0.004042286, 0.004052029, 0.004060624, 0.004059513, 0.004054952, 0.004015185, 0.003913197, 0.003754889, 0.003585012, 0.003322569, 0.003201143, 0.00306616, 0.002974053, 0.002922938, 0.00286632, 0.002808184, 0.002786009", \
                        "0.003899905, 0.003926714, 0.003945831, 0.003979283, 0.003989803, 0.003996875, 0.004007656, 0.004010657, 0.004003245, 0.003978613, 0.003797465, 0.003535398, 0.00326868, 0.003122078, 0.003039093, 0.002948742, 0.002853965, 0.002817518", \
                        "0.003815151, 0.003854375, 0.003880172, 0.003920899, 0.003934501, 0.003945012, 0.003966028, 0.003978491, 0.003986775, 0.003991329, 0.003971917, 0.003873535, 0.003516368, 0.003266314, 0.003152999, 0.003028898, 0.002899497, 0.002849151", \
                        "0.003652879, 0.003719453, 0.003764071, 0.003833209, 0.003854094, 0.003870201, 0.003899693, 0.003918811, 0.003932733, 0.003943292, 0.003962531, 0.003971718, 0.003937157, 0.003707937, 0.003433509, 0.003208261, 0.003001587, 0.002921372", \
                        "0.003519297, 0.003605183, 0.003664546, 0.003759021, 0.003788084, 0.003810564, 0.003851516, 0.003877244, 0.003895177, 0.003908482, 0.003932646, 0.003948191, 0.003964229, 0.003932094, 0.00378874, 0.003403259, 0.003101382, 0.002991054", \
                        "0.003392082, 0.003492075, 0.003563829, 0.003681908, 0.003719099, 0.003748105, 0.003801427, 0.003835113, 0.003858408, 0.003875555, 0.003905488, 0.003924, 0.003947036, 0.00396003, 0.003937673, 0.003707043, 0.003213832, 0.003070759", \
                        "0.003287729, 0.003395226, 0.003475315, 0.003611763, 0.003655793, 0.003690453, 0.003754835, 0.003795907, 0.003824432, 0.003845448, 0.003881782, 0.003903695, 0.003930104, 0.003950238, 0.003957425, 0.003882514, 0.003330769, 0.003148922", \
                        "0.00312839, 0.003239964, 0.003327886, 0.003488401, 0.003542822, 0.003586483, 0.003669368, 0.003723369, 0.003761356, 0.003789551, 0.003838466, 0.003867694, 0.00390165, 0.003926731, 0.003942413, 0.003953875, 0.003658085, 0.003306057", \
                        "0.003025488, 0.003103069, 0.003195852, 0.003369116, 0.003431114, 0.003481958, 0.003581043, 0.003647266, 0.003694556, 0.003730021, 0.003792181, 0.003829595, 0.003872792, 0.003903646, 0.003922361, 0.00394496, 0.003889007, 0.003555905", \
                        "0.003005561, 0.003024398, 0.003086456, 0.003269618, 0.003335717, 0.003391102, 0.003501835, 0.003577775, 0.003632869, 0.003674617, 0.003748631, 0.003793629, 0.003845832, 0.003882821, 0.003904711, 0.003930812, 0.003945761, 0.00378849", \
                        "0.003002352, 0.003005816, 0.003023689, 0.003185635, 0.003253861, 0.003311799, 0.003430546, 0.003514059, 0.003575631, 0.003622789, 0.003707365, 0.003759348, 0.003820079, 0.003863184, 0.003888442, 0.003917856, 0.003950614, 0.003900653", \
                        "0.003001385, 0.003002135, 0.00300622, 0.003108217, 0.003182628, 0.003242233, 0.003366147, 0.003455428, 0.003522293, 0.003574071, 0.003668041, 0.003726436, 0.003795201, 0.003844237, 0.003872929, 0.003905848, 0.003944728, 0.003940135" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_16x18_inv_1") {
                    values ( \
                        "0.01573265, 0.02012014, 0.02450498, 0.03621251, 0.04205992, 0.04790842, 0.06352653, 0.07914354, 0.09476023, 0.1103761, 0.1520752, 0.1937734, 0.2771694, 0.3885166, 0.4998635, 0.7225558, 1.317216, 1.91188", \
                        "0.0157324, 0.02011957, 0.02450799, 0.03621698, 0.04207437, 0.04792352, 0.06354759, 0.07916422, 0.09477721, 0.1103944, 0.1520938, 0.1937911, 0.2771872, 0.3885335, 0.4998807, 0.7225728, 1.317233, 1.911896", \
                        "0.01573148, 0.02012008, 0.02450731, 0.03621937, 0.04207266, 0.04792709, 0.06355975, 0.07918474, 0.09479765, 0.1104144, 0.1521117, 0.1938076, 0.2772051, 0.3885504, 0.4998982, 0.7225901, 1.31725, 1.911913", \
                        "0.01686389, 0.02064361, 0.02462114, 0.03621968, 0.04207247, 0.04793003, 0.06356164, 0.07918819, 0.09481225, 0.1104556, 0.1521536, 0.1938536, 0.2772472, 0.3885914, 0.4999394, 0.7226301, 1.31729, 1.911953", \
                        "0.01954536, 0.02285196, 0.02641919, 0.03676513, 0.04223224, 0.04793076, 0.06355498, 0.07918866, 0.09482637, 0.1104563, 0.1521841, 0.1939026, 0.2772924, 0.3886365, 0.4999813, 0.7226719, 1.31733, 1.911992", \
                        "0.02653245, 0.0301205, 0.03285036, 0.0414314, 0.04615857, 0.05109752, 0.06499542, 0.07962639, 0.0948265, 0.1104519, 0.1521905, 0.1939138, 0.277373, 0.38874, 0.5000677, 0.7227704, 1.317424, 1.912085", \
                        "0.03185373, 0.03610272, 0.03991217, 0.04812689, 0.05223006, 0.05658866, 0.06913117, 0.08262591, 0.09675706, 0.1113346, 0.1521987, 0.1939249, 0.2773929, 0.3888434, 0.5001704, 0.7228705, 1.31752, 1.912179", \
                        "0.04260227, 0.04802851, 0.05283488, 0.06373198, 0.06852517, 0.0730239, 0.08358025, 0.09485965, 0.1070073, 0.1198712, 0.1564887, 0.1953927, 0.2774004, 0.3888576, 0.5002736, 0.7230991, 1.317753, 1.912395", \
                        "0.05160641, 0.05821014, 0.06396507, 0.07686787, 0.0824616, 0.08764297, 0.100178, 0.1111673, 0.1217602, 0.1331305, 0.1662617, 0.2022437, 0.2793997, 0.3888273, 0.5003036, 0.7232017, 1.317996, 1.91264", \
                        "0.06050802, 0.06831075, 0.07511857, 0.09026701, 0.09676431, 0.102779, 0.1170821, 0.1296955, 0.1412477, 0.1517234, 0.1815142, 0.2145394, 0.2866823, 0.3908368, 0.5002738, 0.7232133, 1.318287, 1.912846", \
                        "0.06834571, 0.07719554, 0.08496205, 0.1022448, 0.1096266, 0.1163916, 0.132482, 0.1465095, 0.1592003, 0.1709485, 0.199535, 0.2299522, 0.297584, 0.3969104, 0.5023871, 0.7232172, 1.318265, 1.913211", \
                        "0.0821087, 0.09264441, 0.102035, 0.1230964, 0.1320953, 0.1403545, 0.1598333, 0.1766064, 0.1916052, 0.2053655, 0.2379487, 0.2666816, 0.326729, 0.4173157, 0.5155269, 0.7253789, 1.318278, 1.913378", \
                        "0.0961905, 0.1081648, 0.1189703, 0.1436254, 0.1542673, 0.1640535, 0.1871076, 0.2069625, 0.2245618, 0.2405443, 0.277959, 0.3104839, 0.3681101, 0.4502137, 0.540835, 0.7385364, 1.318462, 1.913453", \
                        "0.1092573, 0.1223065, 0.1342179, 0.1617806, 0.1737991, 0.1849251, 0.2112018, 0.2338721, 0.2539535, 0.2721148, 0.3142365, 0.350519, 0.4130626, 0.489561, 0.5737884, 0.7601796, 1.319735, 1.913455", \
                        "0.1217172, 0.1356394, 0.1484166, 0.1783486, 0.1915538, 0.2038126, 0.2329776, 0.2581974, 0.2805929, 0.3008365, 0.3476257, 0.3875037, 0.4555879, 0.5331875, 0.6119367, 0.7883078, 1.327253, 1.913544", \
                        "0.1338074, 0.148403, 0.1619003, 0.1938121, 0.2080257, 0.2212878, 0.2530047, 0.2806087, 0.3051, 0.3273246, 0.3786073, 0.4220558, 0.4955009, 0.578256, 0.6538797, 0.8211348, 1.34105, 1.914421" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
