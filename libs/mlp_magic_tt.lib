/* mlp_magic_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("mlp_magic_tt") {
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
            capacitance : 0.002976249;
            direction : "input";
            fall_capacitance : 0.002576392;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002976249;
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
                        "0.008028445, 0.008582005, 0.009069342, 0.0095462, 0.01078536, 0.01199315, 0.01318292, 0.01631587, 0.01941917, 0.02250934, 0.03073509, 0.03894322, 0.0471489, 0.06904998, 0.09094488, 0.1128372, 0.1712931, 0.2297456, 0.2881986", \
                        "0.009042552, 0.009762413, 0.01041303, 0.01101062, 0.01238632, 0.01359492, 0.01478698, 0.01792634, 0.02103449, 0.02412819, 0.03235947, 0.04057256, 0.04877502, 0.0706782, 0.09257398, 0.1144672, 0.1729239, 0.2313767, 0.2898301", \
                        "0.009827652, 0.01066523, 0.01142248, 0.01211775, 0.01375622, 0.01517662, 0.01640869, 0.01954784, 0.02265757, 0.02575297, 0.0339875, 0.04220273, 0.05041014, 0.07230751, 0.09420421, 0.1160977, 0.1745554, 0.2330084, 0.291462", \
                        "0.01045916, 0.01140308, 0.01225699, 0.01304103, 0.01488729, 0.01648484, 0.0179144, 0.02117988, 0.0242883, 0.02738363, 0.03561903, 0.04383525, 0.05204356, 0.07393817, 0.09583615, 0.1177296, 0.1761873, 0.2346407, 0.2930941", \
                        "0.01153022, 0.01268952, 0.0137396, 0.01470445, 0.01697573, 0.01893717, 0.02068728, 0.02469513, 0.02807507, 0.03116413, 0.03939325, 0.04760751, 0.05581539, 0.0777178, 0.09960087, 0.1214942, 0.1799512, 0.2384038, 0.2968577", \
                        "0.01224889, 0.0135954, 0.01481634, 0.01593883, 0.01858271, 0.0208647, 0.02289821, 0.02754162, 0.03146158, 0.03492247, 0.0431862, 0.0513934, 0.05959754, 0.08149562, 0.1033882, 0.1252768, 0.183718, 0.2421695, 0.3006228", \
                        "0.01273284, 0.01424782, 0.01562241, 0.01688679, 0.01986681, 0.02243899, 0.02472952, 0.02995158, 0.03434782, 0.03822115, 0.04699724, 0.05519284, 0.06339022, 0.08528062, 0.1071694, 0.1290567, 0.1874867, 0.2459369, 0.3043898", \
                        "0.01325596, 0.0151136, 0.01679982, 0.01835191, 0.02201303, 0.02517495, 0.02799037, 0.03439592, 0.03976924, 0.04448766, 0.05512088, 0.06399947, 0.07217223, 0.09402911, 0.1159027, 0.1377827, 0.1962159, 0.2546312, 0.3130786", \
                        "0.01322668, 0.01538634, 0.01734644, 0.01915052, 0.02340715, 0.02708476, 0.03035928, 0.03780497, 0.04404062, 0.04950422, 0.06178093, 0.0720028, 0.08095603, 0.1028123, 0.1246617, 0.1465271, 0.2049436, 0.2633707, 0.3217769", \
                        "0.01282226, 0.01525759, 0.01746681, 0.01949991, 0.02429609, 0.02843952, 0.03212929, 0.04051625, 0.04753352, 0.05367452, 0.06744382, 0.07888013, 0.08887782, 0.1116287, 0.1334455, 0.1552923, 0.2136829, 0.2720998, 0.3305256", \
                        "0.01093008, 0.01393365, 0.01665568, 0.0191597, 0.02506091, 0.03015628, 0.03469211, 0.04499737, 0.05360932, 0.06113548, 0.07796001, 0.09187833, 0.1040101, 0.1311471, 0.1537878, 0.1755715, 0.2338756, 0.2922535, 0.3506578", \
                        "0.008136579, 0.0116447, 0.01482239, 0.01774335, 0.02462304, 0.03055888, 0.03584039, 0.0478311, 0.05784399, 0.06658817, 0.08610191, 0.1022077, 0.1162178, 0.1474691, 0.1733375, 0.1959528, 0.2541356, 0.3124554, 0.3708262", \
                        "0.004732757, 0.008700126, 0.01229322, 0.01559451, 0.02336706, 0.03006807, 0.0360271, 0.04954934, 0.06083381, 0.0706814, 0.09263502, 0.1107273, 0.1264415, 0.1614254, 0.1903197, 0.2154993, 0.2744615, 0.3327061, 0.3910336", \
                        "-0.00465658, 0.0002500176, 0.004692009, 0.008772912, 0.01837595, 0.02664931, 0.03400134, 0.05066352, 0.0645504, 0.07665485, 0.1035981, 0.1257509, 0.1449526, 0.1875643, 0.2226303, 0.2531066, 0.3210907, 0.3795719, 0.4377615", \
                        "-0.01546395, -0.00973913, -0.004553507, 0.0002103463, 0.01142421, 0.02108384, 0.02966408, 0.04910235, 0.06528571, 0.07938458, 0.1107253, 0.136456, 0.1587284, 0.2080573, 0.2485528, 0.2836794, 0.361853, 0.4264335, 0.4846909", \
                        "-0.02720423, -0.02075003, -0.01489904, -0.009518869, 0.003146023, 0.01406129, 0.02375711, 0.0457175, 0.06399215, 0.07990297, 0.1152414, 0.1442235, 0.1692877, 0.2247167, 0.2701394, 0.3094835, 0.39688, 0.4689324, 0.531683", \
                        "-0.05655326, -0.04865291, -0.04147583, -0.03486745, -0.01927671, -0.005819497, 0.006143639, 0.03325298, 0.05580806, 0.07543409, 0.1189729, 0.1546195, 0.1853987, 0.2533191, 0.3088214, 0.3567935, 0.4630105, 0.550294, 0.6261024", \
                        "-0.08793755, -0.07882227, -0.07052374, -0.06286849, -0.04477022, -0.02911846, -0.01518352, 0.0164265, 0.04274532, 0.06564194, 0.1164222, 0.1579515, 0.1937809, 0.2727275, 0.3371227, 0.392685, 0.5154743, 0.6161203, 0.7033886", \
                        "-0.1206274, -0.1104574, -0.1011781, -0.09260497, -0.07229383, -0.05468838, -0.03899621, -0.003345658, 0.02636791, 0.05223402, 0.1095828, 0.1564722, 0.196893, 0.2858696, 0.3583447, 0.4208231, 0.5586555, 0.6714309, 0.769072" \
                    );
                }
                cell_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.0213736, 0.02377924, 0.02614855, 0.02848842, 0.03462118, 0.04062387, 0.04653553, 0.06200336, 0.07718237, 0.09219346, 0.1318552, 0.1712229, 0.2104584, 0.3149524, 0.4192816, 0.5235434, 0.8018303, 1.08004, 1.358229", \
                        "0.0230844, 0.02542193, 0.0277336, 0.03002412, 0.0360599, 0.04200591, 0.04787832, 0.06333348, 0.07854606, 0.09360368, 0.1333821, 0.1728371, 0.2121361, 0.3167341, 0.4211206, 0.5254185, 0.8037577, 1.081993, 1.360198", \
                        "0.02494501, 0.02723583, 0.02950708, 0.03176191, 0.03772171, 0.04361287, 0.04945134, 0.06484868, 0.08005864, 0.0951333, 0.1349786, 0.1744962, 0.2138446, 0.31853, 0.4229677, 0.5272988, 0.8056873, 1.083948, 1.362168", \
                        "0.02688241, 0.02913715, 0.03137728, 0.03360515, 0.03950518, 0.04535022, 0.05115412, 0.0665014, 0.08167903, 0.09675315, 0.1366336, 0.1761938, 0.2155808, 0.3203398, 0.4248231, 0.5291843, 0.8076191, 1.085904, 1.364139", \
                        "0.03150128, 0.03369132, 0.03587758, 0.0380584, 0.0438567, 0.04962252, 0.05536134, 0.07058863, 0.08570799, 0.1007336, 0.1406211, 0.18023, 0.2196736, 0.3245583, 0.4291279, 0.5335498, 0.812081, 1.090417, 1.368684", \
                        "0.03623553, 0.03837482, 0.04051733, 0.04266163, 0.04838331, 0.05409004, 0.05978051, 0.07491126, 0.08996717, 0.1049654, 0.1447855, 0.1844029, 0.2238713, 0.3288342, 0.4334694, 0.5379406, 0.8165541, 1.094938, 1.373234", \
                        "0.04024219, 0.04290457, 0.0452351, 0.04734729, 0.05300289, 0.05866083, 0.06431236, 0.07936496, 0.09436498, 0.1093217, 0.1490982, 0.1886776, 0.2281509, 0.3331612, 0.4378443, 0.5423531, 0.8210382, 1.099464, 1.377789", \
                        "0.04843634, 0.05165478, 0.05459983, 0.05733175, 0.06384206, 0.06940797, 0.07498611, 0.08989398, 0.1047912, 0.1196691, 0.15931, 0.1988402, 0.2382515, 0.3432914, 0.4480306, 0.5526051, 0.8314151, 1.109922, 1.388301", \
                        "0.05571068, 0.05943331, 0.06283248, 0.06597981, 0.07347876, 0.08004931, 0.08583107, 0.1006207, 0.1154353, 0.1302497, 0.1697707, 0.2092281, 0.2486306, 0.3535836, 0.4583423, 0.5629474, 0.8418394, 1.12041, 1.398837", \
                        "0.06234157, 0.06652727, 0.070346, 0.0738771, 0.08227333, 0.08960757, 0.09620669, 0.1114559, 0.1261983, 0.1409577, 0.1803745, 0.2197676, 0.2591223, 0.3639982, 0.4687523, 0.5733639, 0.8523049, 1.130927, 1.409391", \
                        "0.07598084, 0.08111502, 0.0857955, 0.09012028, 0.1003816, 0.1093127, 0.1173188, 0.1357202, 0.1512595, 0.1659107, 0.2051265, 0.2443796, 0.283637, 0.3884059, 0.4930013, 0.5975988, 0.8765799, 1.155263, 1.433787", \
                        "0.0881295, 0.09407767, 0.09950633, 0.1045251, 0.116432, 0.1267839, 0.1360499, 0.1572757, 0.1752187, 0.1910688, 0.2301148, 0.2692504, 0.3084156, 0.413032, 0.5176186, 0.6220651, 0.9010054, 1.179708, 1.458259", \
                        "0.09933748, 0.1059919, 0.1120777, 0.1177106, 0.1310905, 0.1427287, 0.1531409, 0.1769581, 0.1970322, 0.2147145, 0.2552419, 0.2942681, 0.3333566, 0.4378262, 0.5423263, 0.6467459, 0.9255456, 1.204246, 1.482814", \
                        "0.1230259, 0.1310048, 0.1383403, 0.1451579, 0.1614285, 0.1756359, 0.1883639, 0.2174783, 0.2419589, 0.2634433, 0.3117817, 0.3522734, 0.3911937, 0.4953539, 0.5996494, 0.7039895, 0.9825483, 1.261063, 1.539601", \
                        "0.1449473, 0.1539636, 0.1622918, 0.1700604, 0.1886969, 0.2050536, 0.2197543, 0.2534544, 0.2818102, 0.3066724, 0.3624373, 0.4087629, 0.449325, 0.5531974, 0.6573073, 0.7615159, 1.039882, 1.318281, 1.596651", \
                        "0.1658196, 0.1756923, 0.1848422, 0.1934027, 0.2140326, 0.2322316, 0.2486412, 0.2863916, 0.318221, 0.3461399, 0.4086868, 0.4604954, 0.5057074, 0.6112505, 0.7151744, 0.8192481, 1.09745, 1.375677, 1.654022", \
                        "0.2115534, 0.2229941, 0.2336452, 0.2436538, 0.2679521, 0.2895811, 0.3092278, 0.3548099, 0.3935164, 0.4275701, 0.5039286, 0.5670459, 0.6219231, 0.7443575, 0.8490775, 0.9528438, 1.230504, 1.508526, 1.786554", \
                        "0.2552843, 0.267959, 0.2797888, 0.2909337, 0.3181005, 0.342432, 0.3646438, 0.4165684, 0.4609846, 0.5002348, 0.5885263, 0.6615811, 0.7250358, 0.8661167, 0.9826244, 1.086921, 1.364033, 1.64169, 1.919543", \
                        "0.2977835, 0.3114904, 0.3243073, 0.3363992, 0.3659569, 0.3925318, 0.4168813, 0.4741249, 0.5234156, 0.56716, 0.6659853, 0.7479556, 0.8191764, 0.9772995, 1.107435, 1.220732, 1.497925, 1.775239, 2.052841" \
                    );
                }
                fall_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.003390691, 0.003816612, 0.004273633, 0.004751992, 0.0060995, 0.00753668, 0.009033895, 0.01303345, 0.01703217, 0.02102977, 0.03170677, 0.0423834, 0.05305644, 0.08156133, 0.1100656, 0.1385691, 0.2146856, 0.2907997, 0.3669167", \
                        "0.004310023, 0.004774506, 0.005132951, 0.005527876, 0.006694784, 0.007962815, 0.009294487, 0.01304544, 0.01703225, 0.02103049, 0.03170589, 0.04238147, 0.05305885, 0.08156272, 0.1100669, 0.138571, 0.2146861, 0.2908004, 0.3669171", \
                        "0.004990569, 0.005537617, 0.00604611, 0.006524651, 0.007561166, 0.008690087, 0.009905532, 0.01340555, 0.0171338, 0.02103102, 0.03170678, 0.04238146, 0.05305768, 0.08156628, 0.1100697, 0.1385714, 0.2146876, 0.2908008, 0.3669176", \
                        "0.005649166, 0.006245233, 0.006799651, 0.007320126, 0.008586427, 0.009613238, 0.01071562, 0.01397606, 0.01751409, 0.02122755, 0.03170707, 0.04238235, 0.0530584, 0.08157149, 0.1100706, 0.1385713, 0.2146891, 0.2908016, 0.3669183", \
                        "0.007092832, 0.007790685, 0.008435678, 0.009040328, 0.01050831, 0.0118202, 0.0130198, 0.01584605, 0.01897711, 0.02234494, 0.03204489, 0.04238263, 0.05305806, 0.08156499, 0.1100772, 0.1385804, 0.2146889, 0.2908035, 0.3669209", \
                        "0.008446163, 0.009236072, 0.009964002, 0.01064311, 0.01228631, 0.0137506, 0.0150892, 0.01823504, 0.02100029, 0.02405173, 0.03307142, 0.0428581, 0.05312143, 0.08156344, 0.1100683, 0.1385724, 0.2146986, 0.2908081, 0.3669243", \
                        "0.009724874, 0.01060234, 0.01140659, 0.01215531, 0.01395897, 0.01556216, 0.01702359, 0.02045692, 0.02340822, 0.02616809, 0.03455341, 0.04383526, 0.05367018, 0.08156515, 0.1100717, 0.138572, 0.214709, 0.2908116, 0.3669249", \
                        "0.01245975, 0.01352122, 0.0144878, 0.01538267, 0.01752208, 0.01940969, 0.02112472, 0.02513693, 0.02860364, 0.03171162, 0.03914938, 0.04737445, 0.05631395, 0.08227043, 0.1100696, 0.1385781, 0.2146961, 0.2908261, 0.3669428", \
                        "0.01498299, 0.01620882, 0.01732201, 0.01834928, 0.02079256, 0.02293516, 0.02487425, 0.02939298, 0.0332888, 0.03677277, 0.04479921, 0.05213326, 0.06026776, 0.08448635, 0.110887, 0.1386155, 0.2146996, 0.2908199, 0.3669482", \
                        "0.01735811, 0.01873445, 0.01998138, 0.02112927, 0.02385095, 0.02622919, 0.02837327, 0.03335387, 0.03763585, 0.04145855, 0.05024859, 0.05772286, 0.06512349, 0.08774029, 0.1128602, 0.1394995, 0.2146998, 0.2908189, 0.3669408", \
                        "0.02245502, 0.02413773, 0.02565679, 0.0270528, 0.03034685, 0.03320881, 0.03577754, 0.04170922, 0.04677707, 0.05128928, 0.06162726, 0.07041238, 0.07821542, 0.09793354, 0.1204033, 0.1447925, 0.2154898, 0.2908188, 0.3669404", \
                        "0.02719461, 0.02914549, 0.03090409, 0.03251669, 0.03631409, 0.03960318, 0.04254656, 0.04931797, 0.05507947, 0.06019453, 0.07188328, 0.08178839, 0.09057017, 0.1106547, 0.1307813, 0.1531598, 0.2195153, 0.2915616, 0.3669402", \
                        "0.03168622, 0.03388067, 0.03585658, 0.03766607, 0.04191941, 0.0455944, 0.04887927, 0.05641314, 0.06280332, 0.06846625, 0.08137648, 0.0922886, 0.1019489, 0.123983, 0.143085, 0.163642, 0.2260275, 0.2948968, 0.3676741", \
                        "0.04139763, 0.04408837, 0.04650776, 0.04871982, 0.05390768, 0.05837369, 0.0623509, 0.07144228, 0.07911742, 0.0858976, 0.1012849, 0.1142428, 0.1256782, 0.1516747, 0.1736369, 0.1931123, 0.2473971, 0.3097219, 0.3769379", \
                        "0.05048015, 0.05360912, 0.05642122, 0.05899174, 0.06500702, 0.07017272, 0.07476625, 0.0852229, 0.09402878, 0.101785, 0.1193443, 0.1340847, 0.1470675, 0.1765098, 0.2013027, 0.2232403, 0.2748094, 0.3313079, 0.3935708", \
                        "0.05912212, 0.06264399, 0.06581649, 0.06871295, 0.07548985, 0.0812959, 0.08645126, 0.09815627, 0.107988, 0.1166298, 0.1361499, 0.1524937, 0.1668761, 0.1994239, 0.2267673, 0.2509099, 0.3059144, 0.3575313, 0.4152618", \
                        "0.07787355, 0.08219805, 0.08609856, 0.08967074, 0.0980172, 0.1051579, 0.1114824, 0.1257705, 0.1377072, 0.1481658, 0.1716783, 0.1912965, 0.2084994, 0.2473144, 0.2798165, 0.3084379, 0.3733334, 0.4281319, 0.4783242", \
                        "0.09553353, 0.1005333, 0.1050652, 0.1092211, 0.1189659, 0.1273064, 0.1346761, 0.1512927, 0.1651094, 0.1771731, 0.2042082, 0.2266796, 0.2463598, 0.290641, 0.3276304, 0.3601338, 0.4336481, 0.4955037, 0.550234", \
                        "0.1124679, 0.1180518, 0.1231366, 0.1278165, 0.138813, 0.1482417, 0.156582, 0.1753431, 0.1908951, 0.2044466, 0.2346984, 0.2597713, 0.2816664, 0.3308727, 0.3718978, 0.4078941, 0.489153, 0.5573459, 0.617537" \
                    );
                }
                receiver_capacitance1_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002390089, 0.002395505, 0.002400412, 0.002404841, 0.002415848, 0.002423563, 0.002432454, 0.002451092, 0.0024644, 0.002474223, 0.002490862, 0.002500378, 0.002506497, 0.00251554, 0.002520133, 0.002522906, 0.002526788, 0.002528672, 0.002529784", \
                        "0.002430804, 0.002434569, 0.002437911, 0.002440916, 0.002447553, 0.002453493, 0.002456261, 0.002468926, 0.002478552, 0.002486029, 0.00249948, 0.002507634, 0.002513059, 0.002521338, 0.002525661, 0.00252831, 0.002532067, 0.00253391, 0.002535004", \
                        "0.002454951, 0.002457842, 0.002460418, 0.002462724, 0.002467937, 0.002472223, 0.002479787, 0.002481113, 0.002488369, 0.002494204, 0.002505207, 0.002512224, 0.002517039, 0.002524614, 0.002528678, 0.002531205, 0.002534834, 0.002536634, 0.002537709", \
                        "0.002471154, 0.002473477, 0.002475548, 0.002477405, 0.00248151, 0.002484849, 0.002487322, 0.002491869, 0.002495707, 0.002500376, 0.002509503, 0.002515576, 0.002519861, 0.0025268, 0.00253062, 0.002533029, 0.002536533, 0.00253829, 0.002539346", \
                        "0.002494163, 0.002495699, 0.002497087, 0.002498335, 0.002501126, 0.002503357, 0.002505085, 0.002508648, 0.002510372, 0.002510296, 0.00251797, 0.002521004, 0.002524323, 0.002530024, 0.002533342, 0.0025355, 0.002544165, 0.00254039, 0.002541401", \
                        "0.002507713, 0.002508798, 0.002509787, 0.002510685, 0.002512738, 0.002514364, 0.002515742, 0.00251848, 0.002520104, 0.002521523, 0.002521384, 0.00252477, 0.002527391, 0.00253212, 0.00253501, 0.002536946, 0.002539924, 0.002541493, 0.002542459", \
                        "0.002516791, 0.002517585, 0.002518314, 0.002518984, 0.002520531, 0.002521784, 0.002522811, 0.002524695, 0.002526392, 0.002527674, 0.002528882, 0.002527618, 0.002529727, 0.002542224, 0.002536216, 0.002537955, 0.002540703, 0.002542185, 0.002543109", \
                        "0.00252966, 0.002530147, 0.002530444, 0.002530806, 0.002531664, 0.002532386, 0.002532999, 0.002534254, 0.002534837, 0.002535226, 0.002539291, 0.002535389, 0.002533561, 0.00253677, 0.002538173, 0.002539542, 0.002541832, 0.002543131, 0.002543966", \
                        "0.002537235, 0.002537424, 0.002537613, 0.002537798, 0.002538281, 0.0025387, 0.002539063, 0.00253979, 0.002540352, 0.002540604, 0.002541238, 0.002540685, 0.002541069, 0.002538118, 0.00253955, 0.002540639, 0.002542555, 0.00254534, 0.002544449", \
                        "0.002542287, 0.002542355, 0.002542433, 0.002542512, 0.002542739, 0.00254297, 0.002543176, 0.002543629, 0.00254389, 0.002544108, 0.002544007, 0.00254434, 0.002544099, 0.002539499, 0.002540609, 0.002541483, 0.002543093, 0.002544096, 0.002544775", \
                        "0.002549391, 0.002549322, 0.002549266, 0.002549223, 0.002549147, 0.002549113, 0.002549103, 0.002549134, 0.002549169, 0.002549194, 0.002548922, 0.002548963, 0.002548663, 0.002546838, 0.00254236, 0.002542903, 0.002543995, 0.002544742, 0.002545277", \
                        "0.002553512, 0.002553384, 0.002553274, 0.002553175, 0.002552963, 0.002552803, 0.00255268, 0.002552471, 0.002552319, 0.002552191, 0.00255185, 0.002551623, 0.002551214, 0.002549805, 0.00254944, 0.002543739, 0.002544652, 0.002545208, 0.00254563", \
                        "0.002556229, 0.002556075, 0.002555937, 0.002555812, 0.002555531, 0.002555304, 0.00255512, 0.00255476, 0.002554522, 0.002554331, 0.002553944, 0.002555017, 0.002553095, 0.002551985, 0.002550964, 0.002546316, 0.002545173, 0.002545584, 0.002545914", \
                        "0.002559992, 0.002559822, 0.002559665, 0.00255952, 0.00255918, 0.002558893, 0.002558646, 0.002558127, 0.002557734, 0.00255745, 0.002556836, 0.002556464, 0.002556103, 0.002556469, 0.002554125, 0.002553646, 0.002548127, 0.002546258, 0.002546435", \
                        "0.002562394, 0.002562217, 0.002562051, 0.002561894, 0.002561519, 0.002561423, 0.002560897, 0.002560248, 0.002559736, 0.002559389, 0.00255867, 0.00255816, 0.002557805, 0.002556835, 0.002556236, 0.002555314, 0.002550812, 0.002548923, 0.002546956", \
                        "0.002564132, 0.002563956, 0.002563792, 0.002563637, 0.002563254, 0.002562919, 0.002562617, 0.002561947, 0.00256141, 0.002560971, 0.002560055, 0.002559481, 0.002559042, 0.002558099, 0.002557472, 0.002556575, 0.002554842, 0.002550606, 0.00254936", \
                        "0.002566545, 0.00256639, 0.002566245, 0.002566104, 0.002565754, 0.002565439, 0.00256515, 0.002564483, 0.002563925, 0.002563456, 0.002562504, 0.00256176, 0.002561248, 0.002560097, 0.002559386, 0.002558883, 0.002557393, 0.002555929, 0.002553119", \
                        "0.002567899, 0.002567766, 0.002567637, 0.002567513, 0.002567203, 0.002566916, 0.002566651, 0.002566025, 0.002565499, 0.002565034, 0.002564047, 0.002563332, 0.002562725, 0.002561616, 0.002560742, 0.002560165, 0.002558821, 0.002555708, 0.002557549", \
                        "0.002568768, 0.002568651, 0.002568537, 0.002568428, 0.002568149, 0.00256789, 0.002567649, 0.002567073, 0.002566573, 0.002566126, 0.002565166, 0.002564425, 0.002563814, 0.002562678, 0.002561861, 0.002561155, 0.002559802, 0.002558734, 0.002558201" \
                    );
                }
                receiver_capacitance1_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.002096147, 0.002138767, 0.002175126, 0.002206175, 0.002269425, 0.002313141, 0.002344612, 0.002395992, 0.002423858, 0.002441002, 0.002464643, 0.002474747, 0.002481882, 0.002491585, 0.002496166, 0.00249883, 0.002502436, 0.002504137, 0.002505127", \
                        "0.002168194, 0.002198305, 0.002225245, 0.002249096, 0.002299937, 0.00233675, 0.00236406, 0.002410099, 0.002435857, 0.002451945, 0.002474295, 0.002484019, 0.002489211, 0.002498512, 0.002502916, 0.00250548, 0.002508953, 0.002510592, 0.002511546", \
                        "0.002227238, 0.002248195, 0.002267888, 0.002285985, 0.002326378, 0.002356996, 0.0023804, 0.002421108, 0.002444575, 0.002459481, 0.00248068, 0.002491005, 0.002496345, 0.002502233, 0.002506454, 0.002508916, 0.002512257, 0.002513836, 0.002514756", \
                        "0.002276892, 0.002290942, 0.002304964, 0.002318415, 0.00235, 0.002375152, 0.002394988, 0.002430633, 0.002451811, 0.002465509, 0.002485401, 0.002494707, 0.00250048, 0.00250464, 0.002508677, 0.002511038, 0.002514248, 0.002515768, 0.002516654", \
                        "0.002367088, 0.002370467, 0.002375047, 0.002380655, 0.002396638, 0.002411515, 0.002424348, 0.002449567, 0.002465778, 0.002477643, 0.002493664, 0.002501648, 0.002506345, 0.002512787, 0.002511785, 0.002513915, 0.002522259, 0.002518215, 0.002519025", \
                        "0.002435155, 0.002431337, 0.002430009, 0.002430297, 0.002435163, 0.002442249, 0.002449507, 0.002465943, 0.002477722, 0.002486146, 0.002500268, 0.002506737, 0.00251091, 0.002516373, 0.002518277, 0.002518758, 0.002518325, 0.00251958, 0.002520317", \
                        "0.002488743, 0.002480018, 0.002474404, 0.002470897, 0.002467584, 0.002468673, 0.002471483, 0.002480565, 0.002488425, 0.002494547, 0.002505035, 0.002511878, 0.002514437, 0.002519108, 0.002521297, 0.00252094, 0.002519419, 0.002520546, 0.002521209", \
                        "0.002571855, 0.002557884, 0.002547275, 0.002538793, 0.002524962, 0.002517151, 0.00251275, 0.002509236, 0.002509852, 0.00251147, 0.00251584, 0.002518969, 0.002521086, 0.00252424, 0.002525317, 0.002525822, 0.002525752, 0.002522178, 0.002522674", \
                        "0.002627249, 0.002611204, 0.002598515, 0.002587952, 0.002567145, 0.002553588, 0.002544178, 0.002532356, 0.002527816, 0.002525977, 0.00252525, 0.002525947, 0.002526729, 0.002528097, 0.002530431, 0.002529092, 0.002528016, 0.002526725, 0.002523766", \
                        "0.002669486, 0.002649722, 0.002635089, 0.002623514, 0.002600783, 0.002584803, 0.002572966, 0.00255385, 0.00254434, 0.002538602, 0.0025337, 0.002532266, 0.002531792, 0.002531885, 0.002531617, 0.002531519, 0.002530577, 0.002529125, 0.00252797", \
                        "0.002752719, 0.002722459, 0.002700368, 0.002683523, 0.00265307, 0.002633712, 0.002619738, 0.002594794, 0.00257935, 0.002569126, 0.002554497, 0.002547746, 0.002543919, 0.00253946, 0.002537473, 0.002536386, 0.002534491, 0.00253346, 0.002532328", \
                        "0.002825338, 0.002785972, 0.002756972, 0.002734733, 0.002694496, 0.002669411, 0.002652055, 0.00262319, 0.002605482, 0.002592984, 0.002572767, 0.002562271, 0.002556123, 0.002547521, 0.002544687, 0.00254153, 0.002538448, 0.00253639, 0.002534932", \
                        "0.002890251, 0.002843391, 0.002808446, 0.002781381, 0.002732081, 0.002701186, 0.002679917, 0.002645476, 0.002625496, 0.002611707, 0.002588521, 0.002575301, 0.002566976, 0.002555172, 0.002549529, 0.002546388, 0.002541735, 0.002539308, 0.00253766", \
                        "0.003016939, 0.002958033, 0.002912691, 0.002876819, 0.002809929, 0.002767123, 0.002737346, 0.002689178, 0.002662184, 0.002644577, 0.00261654, 0.002599907, 0.002588626, 0.00257111, 0.002561918, 0.002556428, 0.002548711, 0.002544798, 0.002542429", \
                        "0.003118362, 0.003053094, 0.003001208, 0.002959219, 0.00287888, 0.002826237, 0.00278911, 0.002728354, 0.002694098, 0.00267195, 0.002638055, 0.002619009, 0.002606013, 0.002584964, 0.002573127, 0.002565851, 0.002555225, 0.002549832, 0.00254661", \
                        "0.003200297, 0.00313263, 0.003077072, 0.003031097, 0.002940823, 0.002880179, 0.002836784, 0.002764785, 0.002723771, 0.002697157, 0.002656756, 0.002634872, 0.002620553, 0.002596987, 0.002583188, 0.002574397, 0.002561299, 0.00255459, 0.002550589", \
                        "0.003339658, 0.003272685, 0.003214807, 0.003165249, 0.003062118, 0.002988796, 0.002934471, 0.002841229, 0.002786568, 0.002750612, 0.002695695, 0.002666522, 0.002648049, 0.002619531, 0.002603036, 0.002591806, 0.002574162, 0.002564767, 0.002558999", \
                        "0.003386942, 0.00336631, 0.003320127, 0.003267145, 0.003159604, 0.003079625, 0.003018331, 0.002909394, 0.002843566, 0.002799576, 0.002731466, 0.002695034, 0.002672159, 0.002637901, 0.002619285, 0.002606404, 0.002585738, 0.002574136, 0.002566811", \
                        "0.00339336, 0.003390166, 0.003378732, 0.003350359, 0.003239011, 0.003156218, 0.003090874, 0.00297075, 0.002895897, 0.002845017, 0.002765108, 0.002721892, 0.002694654, 0.00265435, 0.002632937, 0.002618898, 0.002596004, 0.002582739, 0.002574103" \
                    );
                }
                receiver_capacitance2_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002420967, 0.00242317, 0.002424794, 0.002425993, 0.002426761, 0.002425286, 0.002424365, 0.002420955, 0.00241772, 0.002415063, 0.002410237, 0.002407363, 0.002405497, 0.002402722, 0.002401311, 0.00240046, 0.002399263, 0.002398681, 0.002398335", \
                        "0.002467014, 0.002460512, 0.002455827, 0.002452252, 0.002445805, 0.00244092, 0.002435673, 0.002428769, 0.002423904, 0.002420253, 0.002413894, 0.002410146, 0.002407695, 0.002404017, 0.002402127, 0.002400978, 0.002399359, 0.002398567, 0.002398098", \
                        "0.002517095, 0.002501793, 0.002490726, 0.002482308, 0.002467241, 0.002457639, 0.002451278, 0.002438084, 0.002431089, 0.002426185, 0.002418021, 0.002413323, 0.002410265, 0.002405674, 0.002403306, 0.002401859, 0.00239982, 0.002398822, 0.002398229", \
                        "0.00257023, 0.002545645, 0.00252797, 0.00251463, 0.002490977, 0.002476355, 0.002466564, 0.002451088, 0.002438913, 0.00243257, 0.002422396, 0.002416684, 0.002412994, 0.002407472, 0.002404622, 0.002402884, 0.002400427, 0.002399223, 0.002398508", \
                        "0.00269719, 0.002651443, 0.002618482, 0.002593585, 0.002549488, 0.002522625, 0.002504561, 0.002475918, 0.002460837, 0.002448553, 0.002437342, 0.002424894, 0.002419647, 0.002411884, 0.002407905, 0.002405493, 0.00240455, 0.002400418, 0.002399426", \
                        "0.002821289, 0.002756788, 0.002709715, 0.002673902, 0.0026101, 0.002571131, 0.002544748, 0.002503304, 0.002480971, 0.002466549, 0.00244447, 0.002433479, 0.002426624, 0.002416598, 0.002411483, 0.002408368, 0.002403964, 0.002401803, 0.00240052", \
                        "0.002936878, 0.002857556, 0.002798379, 0.002752782, 0.002670642, 0.002620053, 0.00258576, 0.002532013, 0.002502479, 0.002484808, 0.002456727, 0.00244225, 0.002433692, 0.002422939, 0.002415048, 0.002411246, 0.002405872, 0.002403233, 0.002401663", \
                        "0.003167908, 0.003070699, 0.002987416, 0.002923081, 0.002805464, 0.00273087, 0.002679532, 0.002597984, 0.002553809, 0.002525979, 0.002484933, 0.002464793, 0.002450281, 0.002432318, 0.002423304, 0.002417889, 0.00241027, 0.002406535, 0.002404312", \
                        "0.0033011, 0.003237244, 0.003162044, 0.003085754, 0.002931014, 0.002836291, 0.002770195, 0.002663456, 0.002604537, 0.002567346, 0.00251244, 0.002485176, 0.00246764, 0.002443388, 0.002431622, 0.002424561, 0.00241467, 0.002409981, 0.002406967", \
                        "0.003357432, 0.003325299, 0.003279097, 0.003221944, 0.003056769, 0.00293604, 0.002856571, 0.002727229, 0.002654864, 0.002608677, 0.002540947, 0.002505872, 0.00248479, 0.002454584, 0.002440002, 0.002431279, 0.002419097, 0.002413162, 0.002409639", \
                        "0.003389633, 0.003384995, 0.003375649, 0.00335993, 0.003282459, 0.003168092, 0.003052792, 0.002866341, 0.002766478, 0.002701564, 0.002604637, 0.002554422, 0.002523962, 0.002481612, 0.002459306, 0.002446715, 0.002429215, 0.002420728, 0.002415701", \
                        "0.003394835, 0.003394291, 0.003392818, 0.003389639, 0.003366111, 0.003312401, 0.003231469, 0.003001739, 0.002871576, 0.002790417, 0.002666962, 0.002602446, 0.00256301, 0.002507286, 0.002478881, 0.002462878, 0.00243933, 0.002428275, 0.002421738", \
                        "0.00339673, 0.00339672, 0.003396548, 0.003396008, 0.003389911, 0.003369942, 0.003329623, 0.003145063, 0.002974638, 0.002874808, 0.002727389, 0.002649223, 0.002601315, 0.002532645, 0.002498638, 0.002478452, 0.002449414, 0.002435793, 0.002427744", \
                        "0.003398678, 0.003398783, 0.003398876, 0.003398951, 0.003398912, 0.003397555, 0.003392451, 0.003338215, 0.003217304, 0.003077054, 0.002859414, 0.002753478, 0.00268688, 0.002590605, 0.00254228, 0.002512984, 0.002472827, 0.002453012, 0.002441487", \
                        "0.003399283, 0.003399412, 0.003399533, 0.003399647, 0.003399905, 0.003400034, 0.003399693, 0.003388591, 0.003342786, 0.003255115, 0.00298885, 0.002851746, 0.002768925, 0.002647017, 0.002585041, 0.002547948, 0.002495735, 0.002470243, 0.002455196", \
                        "0.00339941, 0.003399546, 0.003399674, 0.003399794, 0.00340009, 0.003400339, 0.003400514, 0.003398819, 0.003384864, 0.00334539, 0.003131099, 0.002947036, 0.002847091, 0.002701972, 0.002627281, 0.002582217, 0.002518623, 0.002487622, 0.002468774", \
                        "0.0033994, 0.003399526, 0.003399644, 0.00339976, 0.003400047, 0.003400306, 0.003400543, 0.003401043, 0.003400751, 0.003396906, 0.003334192, 0.003185162, 0.003029418, 0.002822267, 0.002721174, 0.002658901, 0.002569701, 0.002526093, 0.0025001", \
                        "0.003399324, 0.003399434, 0.00339954, 0.003399644, 0.003399904, 0.003400144, 0.003400367, 0.003400893, 0.003401299, 0.003401323, 0.003388738, 0.003327644, 0.003214263, 0.002936375, 0.00281008, 0.002732306, 0.002619833, 0.002563797, 0.002530299", \
                        "0.003399251, 0.003399349, 0.003399444, 0.003399535, 0.00339977, 0.00339999, 0.003400195, 0.003400686, 0.003401111, 0.003401463, 0.003399735, 0.003380009, 0.003323415, 0.003062605, 0.002894786, 0.00280285, 0.002668765, 0.00260112, 0.002560612" \
                    );
                }
                receiver_capacitance2_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.003223879, 0.003099116, 0.003005292, 0.002932147, 0.002797994, 0.002713899, 0.002656515, 0.002566813, 0.002519303, 0.002490062, 0.00244862, 0.002427437, 0.00241574, 0.002399782, 0.002392215, 0.0023878, 0.002381806, 0.002378969, 0.002377314", \
                        "0.003521091, 0.003356929, 0.003219474, 0.003119711, 0.002943918, 0.00283334, 0.002757371, 0.002637462, 0.002573126, 0.002533251, 0.002476586, 0.002449313, 0.002430525, 0.002407925, 0.00239714, 0.002390827, 0.002382229, 0.002378148, 0.002375764", \
                        "0.003642932, 0.003561201, 0.003455134, 0.003337131, 0.003086416, 0.002948464, 0.002855502, 0.002707688, 0.002627533, 0.002577503, 0.002505668, 0.002469774, 0.002448701, 0.002418244, 0.002404266, 0.002396062, 0.002384864, 0.00237954, 0.002376427", \
                        "0.003642927, 0.003610504, 0.0035622, 0.003496296, 0.003264088, 0.003067184, 0.002951337, 0.00277671, 0.002681551, 0.002621764, 0.002535254, 0.002492409, 0.002466186, 0.002429371, 0.002412224, 0.002402144, 0.002388361, 0.002381798, 0.00237796", \
                        "0.003575597, 0.003571522, 0.003564341, 0.00355336, 0.003494666, 0.003379995, 0.003226963, 0.002933071, 0.002803428, 0.002722423, 0.002603752, 0.002543949, 0.002507988, 0.002457044, 0.0024319, 0.002417526, 0.00239945, 0.002388399, 0.002382887", \
                        "0.003514579, 0.00351829, 0.003519407, 0.003518646, 0.003508014, 0.003477913, 0.003416903, 0.003133907, 0.002925217, 0.002820679, 0.002671398, 0.002595387, 0.002549369, 0.002484567, 0.002453049, 0.002434447, 0.002407956, 0.002395713, 0.002388535", \
                        "0.003465178, 0.003473841, 0.003479391, 0.003482815, 0.003485334, 0.003479909, 0.00346267, 0.003318402, 0.003082713, 0.002921547, 0.002737881, 0.002646379, 0.002590687, 0.00251206, 0.002473156, 0.002451264, 0.002418326, 0.00240327, 0.002394434", \
                        "0.003387431, 0.003401364, 0.003411938, 0.003420385, 0.00343412, 0.003441893, 0.003445631, 0.003435154, 0.003367074, 0.003228791, 0.002891346, 0.002761365, 0.00268431, 0.002574536, 0.002520557, 0.002488212, 0.002443141, 0.002421025, 0.002408395", \
                        "0.003334881, 0.003350898, 0.003363626, 0.003374094, 0.003394833, 0.003408327, 0.003417661, 0.003428263, 0.003421641, 0.003382432, 0.003099664, 0.002877038, 0.002775761, 0.002636285, 0.002566787, 0.002525356, 0.002468251, 0.002440547, 0.002422596", \
                        "0.00329443, 0.003314168, 0.003328778, 0.003340331, 0.003363006, 0.003378935, 0.003390723, 0.003409642, 0.003417504, 0.003413896, 0.003281685, 0.003027187, 0.002868772, 0.002696837, 0.002612904, 0.002562455, 0.002492261, 0.002458546, 0.002438337", \
                        "0.003213469, 0.003243708, 0.003265781, 0.003282608, 0.003313019, 0.003332338, 0.003346277, 0.003371137, 0.003386489, 0.003396423, 0.003397325, 0.003321926, 0.003159415, 0.002833849, 0.002716195, 0.002646126, 0.002547754, 0.002499398, 0.002470859", \
                        "0.003142073, 0.00318142, 0.003210404, 0.003232629, 0.003272829, 0.003297882, 0.003315209, 0.003344004, 0.003361649, 0.003374085, 0.003393122, 0.003388995, 0.003337773, 0.003006001, 0.002816801, 0.002726882, 0.002601527, 0.002540256, 0.002503751", \
                        "0.00307792, 0.003124764, 0.003159693, 0.003186744, 0.003236011, 0.003266878, 0.003288122, 0.003322501, 0.003342428, 0.003356167, 0.003379161, 0.003390105, 0.003383865, 0.003199873, 0.002932663, 0.002806758, 0.002654681, 0.00258017, 0.002535689", \
                        "0.002952215, 0.003011105, 0.003056434, 0.003092295, 0.003159156, 0.003201939, 0.003231693, 0.003279811, 0.003306761, 0.00332433, 0.003352274, 0.003368804, 0.003379586, 0.003370851, 0.003247963, 0.003045536, 0.002774353, 0.002670709, 0.002608681", \
                        "0.002851321, 0.002916575, 0.002968449, 0.003010427, 0.003090741, 0.003143362, 0.00318047, 0.003241182, 0.0032754, 0.003297526, 0.003331329, 0.003350306, 0.00336323, 0.003381564, 0.003362739, 0.003270904, 0.002903604, 0.002758994, 0.002680008", \
                        "0.002769722, 0.002837376, 0.002892923, 0.002938888, 0.003029138, 0.003089761, 0.003133139, 0.003205097, 0.003246077, 0.00327266, 0.00331299, 0.003334813, 0.003349077, 0.003372286, 0.003380227, 0.003357174, 0.003081425, 0.00284919, 0.002749918", \
                        "0.002630787, 0.002697747, 0.002755616, 0.002805165, 0.002908274, 0.002981578, 0.003035888, 0.003129095, 0.003183726, 0.003219655, 0.003274513, 0.003303635, 0.003322064, 0.003350479, 0.00336679, 0.003376466, 0.003334379, 0.00313666, 0.002927727", \
                        "0.00258373, 0.002604351, 0.002650525, 0.002703498, 0.002811019, 0.002890982, 0.002952261, 0.003061167, 0.003126967, 0.003170934, 0.003238991, 0.003275378, 0.003298254, 0.003332383, 0.00335108, 0.00336368, 0.003375962, 0.003319171, 0.003166048", \
                        "0.002577456, 0.00258064, 0.002592065, 0.00262043, 0.002731759, 0.002814536, 0.002879867, 0.002999962, 0.00307479, 0.003125647, 0.003205508, 0.003248684, 0.003275886, 0.003316111, 0.003337455, 0.003351433, 0.003373176, 0.003369315, 0.003308709" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.0145559, 0.01747951, 0.02040276, 0.02332484, 0.03112743, 0.03892794, 0.04672754, 0.06755059, 0.08837295, 0.1091947, 0.1647937, 0.2203906, 0.2759884, 0.4244507, 0.5729133, 0.721375, 1.117818, 1.514253, 1.910699", \
                        "0.01455664, 0.01747985, 0.02040272, 0.02332515, 0.03112699, 0.03892621, 0.04673007, 0.06755458, 0.08837266, 0.1091966, 0.1647941, 0.2203905, 0.2759885, 0.4244511, 0.5729137, 0.7213751, 1.117818, 1.514253, 1.910699", \
                        "0.01455627, 0.01747904, 0.02040182, 0.02332522, 0.03112742, 0.03892704, 0.04672637, 0.06755614, 0.08837319, 0.109197, 0.1647951, 0.2203922, 0.2759898, 0.4244517, 0.5729135, 0.7213754, 1.117818, 1.514253, 1.910699", \
                        "0.01455644, 0.01747958, 0.02040246, 0.02332421, 0.0311267, 0.03892663, 0.04672763, 0.06755337, 0.08837584, 0.1091952, 0.1647947, 0.2203911, 0.2759904, 0.4244516, 0.5729143, 0.7213759, 1.117818, 1.514253, 1.910699", \
                        "0.01533671, 0.01787363, 0.0205119, 0.02332658, 0.03112651, 0.03892799, 0.04672735, 0.06755277, 0.08837402, 0.1092089, 0.1648008, 0.2203919, 0.2759932, 0.4244518, 0.5729155, 0.7213771, 1.117819, 1.514254, 1.9107", \
                        "0.01699997, 0.01929106, 0.02171325, 0.02423383, 0.03131905, 0.03892802, 0.04672688, 0.06755185, 0.08837522, 0.1091996, 0.1648077, 0.2204035, 0.275994, 0.4244561, 0.5729145, 0.7213783, 1.117819, 1.514255, 1.9107", \
                        "0.01902544, 0.02108211, 0.02329933, 0.02563803, 0.03230281, 0.03938617, 0.04675933, 0.06755321, 0.08837702, 0.1091978, 0.1648024, 0.2204029, 0.2759989, 0.4244542, 0.57292, 0.7213792, 1.11782, 1.514256, 1.910701", \
                        "0.02389502, 0.02619011, 0.02795402, 0.02990379, 0.03568579, 0.04203397, 0.04876209, 0.06794027, 0.08837696, 0.1091986, 0.1648005, 0.220399, 0.2760222, 0.4244633, 0.5729224, 0.7213873, 1.117825, 1.514259, 1.910703", \
                        "0.02756657, 0.03027683, 0.03277918, 0.03511967, 0.04011104, 0.04579923, 0.05195245, 0.0698506, 0.08910245, 0.1092085, 0.1647962, 0.2204004, 0.2760032, 0.4244674, 0.5729276, 0.7213939, 1.117827, 1.51426, 1.910706", \
                        "0.03105208, 0.03401372, 0.03672807, 0.03926296, 0.04522083, 0.05031018, 0.05594205, 0.07266812, 0.09096566, 0.110261, 0.1647983, 0.2204024, 0.2760039, 0.4245057, 0.5729293, 0.7214062, 1.117835, 1.51426, 1.910702", \
                        "0.03838089, 0.04192592, 0.04514038, 0.04811466, 0.05521604, 0.06150297, 0.06709315, 0.08147738, 0.09780435, 0.1154032, 0.1662069, 0.2203932, 0.2759985, 0.4244746, 0.5729753, 0.7213963, 1.117859, 1.514282, 1.910711", \
                        "0.04486498, 0.04897817, 0.05269435, 0.05610489, 0.06417465, 0.07122625, 0.0776213, 0.09235504, 0.1070109, 0.1231137, 0.1706228, 0.2221595, 0.2761188, 0.4244711, 0.5729459, 0.7214766, 1.117881, 1.51426, 1.910734", \
                        "0.05067971, 0.05533843, 0.0595367, 0.06337917, 0.07241, 0.08023259, 0.08726288, 0.1036567, 0.1177313, 0.1325355, 0.1770681, 0.2261793, 0.2781041, 0.4244612, 0.5729458, 0.7214603, 1.117926, 1.514277, 1.910755", \
                        "0.06228581, 0.06806561, 0.07328541, 0.07805903, 0.08922064, 0.09877959, 0.107265, 0.1266864, 0.1432761, 0.158195, 0.1970505, 0.2411925, 0.2888703, 0.4265382, 0.572941, 0.7214051, 1.11793, 1.514333, 1.910723", \
                        "0.07228762, 0.07899234, 0.08507856, 0.09067079, 0.103774, 0.1149814, 0.1248885, 0.1472948, 0.1661186, 0.1828369, 0.2215976, 0.2615954, 0.3055343, 0.4350164, 0.5750693, 0.7213875, 1.11785, 1.514323, 1.910785", \
                        "0.08132078, 0.08878151, 0.09560139, 0.101895, 0.1167338, 0.1294577, 0.1406968, 0.1660066, 0.1870511, 0.2055608, 0.2478578, 0.2854706, 0.3261644, 0.44821, 0.5823193, 0.7236342, 1.117852, 1.514406, 1.910873", \
                        "0.1001096, 0.108863, 0.1169697, 0.1245416, 0.1426282, 0.1583655, 0.1723509, 0.2038347, 0.2298086, 0.2523525, 0.3027543, 0.3451792, 0.3830937, 0.4907018, 0.6125195, 0.7434413, 1.11925, 1.514321, 1.910779", \
                        "0.1173727, 0.127035, 0.1360695, 0.1445659, 0.1651335, 0.1832579, 0.1995222, 0.2364231, 0.2669504, 0.2933284, 0.3516457, 0.3998427, 0.4423479, 0.5441796, 0.6555018, 0.7771454, 1.132977, 1.515535, 1.910897", \
                        "0.1338148, 0.1441658, 0.1538976, 0.1631179, 0.185619, 0.2056832, 0.2238407, 0.2654513, 0.3000894, 0.3300532, 0.3959763, 0.4498873, 0.4968596, 0.6040387, 0.7069729, 0.8203672, 1.157928, 1.525639, 1.911684" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
