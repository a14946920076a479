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
            capacitance : 0.003274873;
            direction : "input";
            fall_capacitance : 0.002833905;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003274873;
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
                        "0.007617576, 0.008151195, 0.008601628, 0.009011947, 0.01007864, 0.01111923, 0.0121445, 0.01484399, 0.01751732, 0.02017904, 0.0272629, 0.03433004, 0.04139556, 0.06025289, 0.07910476, 0.09795418, 0.148285, 0.1986126, 0.2489407", \
                        "0.00854481, 0.009200693, 0.009795717, 0.01034366, 0.01164096, 0.01272086, 0.01374636, 0.01644894, 0.01912529, 0.02178928, 0.02887724, 0.03594931, 0.04301501, 0.0618692, 0.08072152, 0.09957176, 0.1499031, 0.200231, 0.2505593", \
                        "0.009251408, 0.01001514, 0.01070817, 0.0113461, 0.01285409, 0.01416486, 0.01534216, 0.01806589, 0.02074178, 0.02340615, 0.03049534, 0.03756871, 0.0446354, 0.06348719, 0.08234021, 0.1011904, 0.151522, 0.2018499, 0.2521784", \
                        "0.009809913, 0.01067122, 0.01145317, 0.0121729, 0.01387306, 0.01534812, 0.01667012, 0.01969434, 0.02236691, 0.02502972, 0.0321178, 0.03919082, 0.04625754, 0.06511504, 0.08395963, 0.1028094, 0.1531414, 0.2034696, 0.2537979", \
                        "0.01072631, 0.0117853, 0.0127479, 0.01363452, 0.01572805, 0.01754086, 0.01916114, 0.02287701, 0.02602909, 0.02879639, 0.03587265, 0.04294117, 0.05000553, 0.06886073, 0.0877099, 0.1065462, 0.156877, 0.2072042, 0.2575319", \
                        "0.01130286, 0.01253378, 0.01365372, 0.01468599, 0.01712464, 0.01923526, 0.02111919, 0.02542752, 0.02906868, 0.03228496, 0.03964859, 0.04670685, 0.05376565, 0.0726136, 0.09146007, 0.1103046, 0.1606152, 0.2109411, 0.2612683", \
                        "0.01165316, 0.01303864, 0.01430019, 0.01546353, 0.01821359, 0.02059403, 0.02271724, 0.02756525, 0.03165138, 0.03525323, 0.04341003, 0.05048751, 0.05753765, 0.07637396, 0.09521536, 0.1140576, 0.1643576, 0.2146794, 0.2650067", \
                        "0.01189025, 0.01358998, 0.01513862, 0.01656768, 0.01994913, 0.02287784, 0.0254899, 0.0314425, 0.03644176, 0.04083408, 0.05073544, 0.05900827, 0.06627696, 0.08507091, 0.1038921, 0.1227235, 0.1730249, 0.2233099, 0.2736307", \
                        "0.01159569, 0.01357261, 0.01537342, 0.01703512, 0.02096859, 0.024377, 0.02741684, 0.03434082, 0.0401454, 0.0452354, 0.05667549, 0.06620141, 0.07454468, 0.09380727, 0.1125983, 0.1314124, 0.1816921, 0.2319905, 0.2822973", \
                        "0.01093911, 0.01316908, 0.01519989, 0.01707319, 0.02150719, 0.02534905, 0.02877557, 0.03657847, 0.0431146, 0.04883902, 0.06167641, 0.07234084, 0.08166143, 0.1025814, 0.1213334, 0.140124, 0.1903715, 0.2406568, 0.290956", \
                        "0.008496806, 0.01124998, 0.01375503, 0.01606407, 0.02152487, 0.02625276, 0.03046883, 0.04006397, 0.04809328, 0.05511413, 0.07081339, 0.08380424, 0.09512571, 0.1204422, 0.1414463, 0.1602917, 0.2104359, 0.2606725, 0.3109447", \
                        "0.005179047, 0.008398952, 0.01132561, 0.01402242, 0.02039407, 0.02590623, 0.03081837, 0.04199027, 0.05133142, 0.05949274, 0.07771358, 0.09275579, 0.1058389, 0.1350138, 0.159152, 0.1802117, 0.2305785, 0.2807454, 0.330976", \
                        "0.001266923, 0.004912123, 0.008224487, 0.0112763, 0.01848062, 0.02470855, 0.03025498, 0.04286088, 0.05339296, 0.06259013, 0.08309947, 0.1000031, 0.1146863, 0.147362, 0.1743373, 0.1978344, 0.250796, 0.3008754, 0.3510549", \
                        "-0.009260383, -0.004743221, -0.0006386349, 0.00314051, 0.01205785, 0.01976017, 0.02661261, 0.04216624, 0.05514015, 0.06645694, 0.09164972, 0.1123643, 0.1303187, 0.1701539, 0.2029218, 0.231387, 0.2948508, 0.3474886, 0.3975065", \
                        "-0.02117794, -0.0158984, -0.01110053, -0.006681655, 0.003747648, 0.01275223, 0.02076331, 0.03892716, 0.05406306, 0.06725341, 0.0965784, 0.1206553, 0.1414935, 0.1876368, 0.2254995, 0.2583298, 0.3313508, 0.3916325, 0.4441877", \
                        "-0.03401282, -0.02805286, -0.0226324, -0.01763612, -0.005841648, 0.004345125, 0.01340685, 0.03395122, 0.05105944, 0.06595491, 0.09904382, 0.1261775, 0.1496404, 0.2015117, 0.2439973, 0.28079, 0.3624675, 0.4297598, 0.4883299", \
                        "-0.06584884, -0.05853974, -0.05187692, -0.04572673, -0.03117897, -0.01859275, -0.007387915, 0.01802467, 0.0391803, 0.0575851, 0.09840942, 0.1318184, 0.1606615, 0.2242773, 0.2762318, 0.3211217, 0.4204714, 0.5020557, 0.5728761", \
                        "-0.09969294, -0.09124852, -0.08353373, -0.07640024, -0.05948862, -0.04482651, -0.03175508, -0.002079397, 0.02263776, 0.04414544, 0.09181649, 0.1307818, 0.164384, 0.2383808, 0.2986954, 0.3507239, 0.4656388, 0.5597683, 0.6413423", \
                        "-0.1348253, -0.1253939, -0.1167609, -0.1087639, -0.08976608, -0.07325773, -0.05852153, -0.02501005, 0.002932116, 0.02725013, 0.0811505, 0.1251812, 0.1631215, 0.246573, 0.3144991, 0.3730234, 0.5020662, 0.6075906, 0.6989129" \
                    );
                }
                cell_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.02243698, 0.02485, 0.02722893, 0.02958033, 0.03574572, 0.0417947, 0.04775109, 0.06333667, 0.07861612, 0.09370958, 0.1335251, 0.1729878, 0.212287, 0.3168784, 0.4212586, 0.5255518, 0.8038831, 1.082115, 1.360317", \
                        "0.02412486, 0.02646794, 0.02878634, 0.03108462, 0.03714353, 0.04311658, 0.04901826, 0.06456009, 0.07985769, 0.09499123, 0.1349282, 0.1744904, 0.2138651, 0.3185846, 0.4230377, 0.5273773, 0.8057767, 1.084042, 1.362265", \
                        "0.02597303, 0.02826858, 0.03054533, 0.03280647, 0.03878345, 0.04469411, 0.05055421, 0.06601435, 0.08129305, 0.09643324, 0.1364286, 0.1760574, 0.2154883, 0.3203126, 0.4248293, 0.5292109, 0.8076737, 1.085972, 1.364215", \
                        "0.02790236, 0.03016179, 0.03240689, 0.03463981, 0.04055453, 0.04641507, 0.05223503, 0.06762978, 0.08286396, 0.09799298, 0.1380095, 0.1776787, 0.2171518, 0.3220609, 0.4266331, 0.5310524, 0.8095741, 1.087904, 1.366166", \
                        "0.03250928, 0.03470553, 0.03689658, 0.03908181, 0.04489128, 0.05066827, 0.05641789, 0.0716756, 0.08682952, 0.1018934, 0.1418794, 0.1815879, 0.2211136, 0.3261594, 0.430833, 0.5353262, 0.8139684, 1.092364, 1.370667", \
                        "0.03723987, 0.03938344, 0.04153182, 0.04368058, 0.04941206, 0.05512771, 0.06082667, 0.07598038, 0.09105956, 0.1060821, 0.1459779, 0.1856757, 0.2252183, 0.3303414, 0.4350865, 0.5396367, 0.8183796, 1.096834, 1.375176", \
                        "0.04151719, 0.04409868, 0.04624796, 0.04836456, 0.05402967, 0.05969536, 0.0653537, 0.08042421, 0.09544143, 0.1104182, 0.1502498, 0.1898967, 0.2294343, 0.3345929, 0.4393861, 0.5439805, 0.8228074, 1.101314, 1.37969", \
                        "0.04994131, 0.05305337, 0.05591649, 0.05858283, 0.06487591, 0.07044471, 0.07602742, 0.09094717, 0.1058543, 0.1207446, 0.1604186, 0.1999877, 0.2394457, 0.344598, 0.4494446, 0.5541016, 0.8330708, 1.111676, 1.390121", \
                        "0.05743638, 0.06103032, 0.06432938, 0.06739645, 0.07474196, 0.08121036, 0.08688046, 0.1016772, 0.1164974, 0.1313193, 0.1708643, 0.2103455, 0.2497761, 0.3548198, 0.4596624, 0.5643491, 0.8434041, 1.12208, 1.400582", \
                        "0.06427889, 0.06831608, 0.07201827, 0.07545609, 0.08367165, 0.09088467, 0.09739646, 0.1125198, 0.1272655, 0.14203, 0.181464, 0.2208716, 0.2602457, 0.3651909, 0.4700146, 0.5746948, 0.8537957, 1.132527, 1.41107", \
                        "0.07837677, 0.08332195, 0.08785445, 0.09205815, 0.1020844, 0.1108544, 0.1187426, 0.136943, 0.1523504, 0.1670022, 0.2062192, 0.2454823, 0.2847479, 0.3895477, 0.4941916, 0.5988358, 0.8779448, 1.156735, 1.435344", \
                        "0.09095389, 0.09668006, 0.1019331, 0.1068075, 0.11843, 0.128587, 0.1377084, 0.1586825, 0.1764738, 0.1921903, 0.231229, 0.2703626, 0.3095344, 0.4141623, 0.5187743, 0.6232582, 0.9022905, 1.181091, 1.45972", \
                        "0.1025748, 0.108977, 0.114862, 0.1203298, 0.1333818, 0.1447911, 0.155033, 0.1785516, 0.1984438, 0.2160001, 0.2563824, 0.295404, 0.3344872, 0.4389641, 0.5434747, 0.6479144, 0.9267826, 1.205564, 1.484208", \
                        "0.1271883, 0.1348559, 0.1419403, 0.1485475, 0.1643941, 0.1783018, 0.1908031, 0.2195148, 0.243742, 0.2650555, 0.3131118, 0.3534734, 0.3923786, 0.4965238, 0.6008159, 0.7051598, 0.9837509, 1.262304, 1.540902", \
                        "0.15003, 0.158682, 0.166712, 0.1742298, 0.1923536, 0.2083425, 0.2227626, 0.2559565, 0.2839917, 0.3086334, 0.3640323, 0.4101459, 0.4505821, 0.5544252, 0.6585181, 0.7627179, 1.041081, 1.319508, 1.59791", \
                        "0.1718273, 0.1812884, 0.1900973, 0.1983691, 0.2184017, 0.2361648, 0.2522424, 0.2893816, 0.3208218, 0.3484676, 0.4105629, 0.4621063, 0.5071478, 0.6125382, 0.7164384, 0.8204936, 1.098676, 1.376911, 1.655266", \
                        "0.2197308, 0.2306614, 0.2408838, 0.2505254, 0.2740464, 0.2950966, 0.3142888, 0.3590199, 0.3971706, 0.4308276, 0.5065242, 0.5692534, 0.6238696, 0.7458993, 0.850494, 0.9542236, 1.231825, 1.50982, 1.787842", \
                        "0.2656748, 0.2777562, 0.2890813, 0.2997888, 0.3260214, 0.3496362, 0.3712816, 0.4221188, 0.4658078, 0.5045305, 0.5919372, 0.6644619, 0.7275653, 0.8680837, 0.9842763, 1.088469, 1.36549, 1.643089, 1.920904", \
                        "0.3104185, 0.323457, 0.3357031, 0.347297, 0.3757775, 0.401515, 0.4251913, 0.4811179, 0.5295101, 0.5725998, 0.6702958, 0.7515888, 0.8223489, 0.9797435, 1.109472, 1.222503, 1.499537, 1.776769, 2.054324" \
                    );
                }
                fall_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.003285362, 0.003630824, 0.0040048, 0.0043994, 0.005518598, 0.0066998, 0.007940508, 0.01138339, 0.01482717, 0.01827077, 0.02746396, 0.03665805, 0.04585116, 0.07039553, 0.09494, 0.1194849, 0.1850289, 0.2505717, 0.3161162", \
                        "0.004144188, 0.004589389, 0.004961386, 0.005274958, 0.006222279, 0.007266471, 0.008370914, 0.01150394, 0.01482791, 0.01827033, 0.02746456, 0.03665733, 0.04584889, 0.0703983, 0.09494112, 0.1194867, 0.1850297, 0.2505718, 0.3161163", \
                        "0.004803096, 0.005299007, 0.005761433, 0.006197898, 0.007188462, 0.008099331, 0.009092993, 0.01198775, 0.01509843, 0.01834562, 0.02746344, 0.03665757, 0.04585053, 0.07040044, 0.09494485, 0.1194869, 0.1850316, 0.2505731, 0.3161174", \
                        "0.005441696, 0.005982084, 0.006485694, 0.006960508, 0.00811868, 0.009120803, 0.01000562, 0.01267363, 0.01560368, 0.01869896, 0.02746578, 0.03665676, 0.04584991, 0.07039808, 0.0949492, 0.1194868, 0.185033, 0.2505751, 0.316118", \
                        "0.006841802, 0.007473927, 0.008060283, 0.008612118, 0.009955262, 0.01115988, 0.01226285, 0.0147842, 0.01732779, 0.02009631, 0.02815337, 0.03680305, 0.04585024, 0.070398, 0.09494485, 0.1194949, 0.1850321, 0.2505769, 0.3161217", \
                        "0.00815403, 0.008869819, 0.009531358, 0.0101517, 0.01165587, 0.01300206, 0.01423351, 0.01713288, 0.01958782, 0.02205603, 0.02946977, 0.03760422, 0.04618872, 0.07039796, 0.0949453, 0.119492, 0.1850472, 0.2505806, 0.3161228", \
                        "0.009393584, 0.01018867, 0.01092071, 0.01160395, 0.01325656, 0.01473022, 0.01607615, 0.0192432, 0.02198889, 0.0244022, 0.03121667, 0.03887463, 0.04705455, 0.07043465, 0.09494544, 0.1194924, 0.1850509, 0.2505786, 0.3161271", \
                        "0.01204972, 0.0130104, 0.01389009, 0.01470729, 0.01666888, 0.01840553, 0.01998668, 0.02369193, 0.02689759, 0.02977055, 0.03636325, 0.0430277, 0.05036009, 0.07190725, 0.09517934, 0.1194872, 0.1850382, 0.2506134, 0.3161326", \
                        "0.01450522, 0.01561487, 0.01662693, 0.01756394, 0.01980342, 0.02177582, 0.02356356, 0.02774133, 0.03134676, 0.03457259, 0.04199725, 0.0483345, 0.05490873, 0.07481018, 0.09676533, 0.1199757, 0.1850405, 0.2505775, 0.3161309", \
                        "0.0168234, 0.0180672, 0.01919958, 0.02024675, 0.02274052, 0.02492836, 0.02690655, 0.03151139, 0.03547667, 0.03901982, 0.04716241, 0.05409967, 0.06030514, 0.07870095, 0.09945138, 0.1216296, 0.1850363, 0.2505888, 0.3161298", \
                        "0.02181222, 0.02333021, 0.02470793, 0.02597889, 0.02899332, 0.0316236, 0.03399196, 0.03947446, 0.04417022, 0.04835529, 0.05795007, 0.06609267, 0.07332085, 0.09021249, 0.1084633, 0.1285192, 0.1873193, 0.250675, 0.316138", \
                        "0.0264668, 0.02822505, 0.02981847, 0.03128437, 0.03475528, 0.03777481, 0.04048605, 0.04674308, 0.05207923, 0.0568247, 0.06767974, 0.07687526, 0.08501998, 0.1036176, 0.1201481, 0.1383127, 0.193025, 0.2530921, 0.3163891", \
                        "0.03088893, 0.03286601, 0.03465422, 0.03629931, 0.04018261, 0.04355363, 0.04657704, 0.05353276, 0.05945074, 0.06470078, 0.07668848, 0.08682963, 0.09579553, 0.1162331, 0.1335449, 0.1500919, 0.2010598, 0.2581377, 0.318889", \
                        "0.04047042, 0.04289539, 0.04508699, 0.04709676, 0.05182964, 0.05591988, 0.05957766, 0.06795669, 0.07505681, 0.0813344, 0.09561904, 0.107665, 0.118296, 0.1424455, 0.1628139, 0.1808588, 0.2256117, 0.2765135, 0.3320259", \
                        "0.04945252, 0.05227499, 0.05482329, 0.0571608, 0.06264821, 0.06738267, 0.07159666, 0.08123155, 0.0893652, 0.09654387, 0.1128298, 0.1265291, 0.1386051, 0.1659762, 0.1890102, 0.209358, 0.2557451, 0.3012725, 0.3521159", \
                        "0.05800877, 0.06119201, 0.06406581, 0.06670407, 0.07288846, 0.07821204, 0.08294392, 0.09372165, 0.1027909, 0.1107827, 0.1288776, 0.1440593, 0.1574313, 0.1876994, 0.213128, 0.2355526, 0.2865334, 0.3303781, 0.3769723", \
                        "0.07660463, 0.0805163, 0.08406348, 0.08732077, 0.09495631, 0.1015092, 0.1073169, 0.1204758, 0.1314822, 0.1411359, 0.1629037, 0.1810974, 0.1970808, 0.2331742, 0.2634168, 0.2900382, 0.3503283, 0.4011295, 0.4461752", \
                        "0.09413102, 0.09866565, 0.1027947, 0.1065915, 0.1155183, 0.1231814, 0.1299619, 0.1452749, 0.1580181, 0.1691576, 0.1941623, 0.214986, 0.2332368, 0.2743868, 0.3087949, 0.3390518, 0.4074207, 0.4648561, 0.5156158", \
                        "0.1109513, 0.1160258, 0.120661, 0.1249454, 0.135039, 0.1437146, 0.1513933, 0.1687006, 0.1830593, 0.1955701, 0.2235307, 0.2467376, 0.2670526, 0.3127295, 0.3508926, 0.384384, 0.4600156, 0.5233984, 0.5793124" \
                    );
                }
                receiver_capacitance1_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002659873, 0.002665079, 0.002669842, 0.002674094, 0.002689659, 0.002692659, 0.002701804, 0.002721605, 0.002736317, 0.002747495, 0.002767021, 0.00277852, 0.002786035, 0.002797308, 0.002803105, 0.002806628, 0.002811587, 0.002814004, 0.002815435", \
                        "0.002705701, 0.002709339, 0.002712612, 0.002715575, 0.002722285, 0.002728306, 0.002730594, 0.002743677, 0.002753955, 0.002762173, 0.00277748, 0.002787093, 0.002793622, 0.002803783, 0.00280918, 0.002812517, 0.002817285, 0.00281964, 0.002821043", \
                        "0.002732734, 0.002735526, 0.002738034, 0.002740281, 0.002745295, 0.002749438, 0.002753093, 0.002758537, 0.002766123, 0.002772373, 0.002784586, 0.002792676, 0.002798364, 0.002807528, 0.002812547, 0.002815704, 0.002820282, 0.002822573, 0.002823947", \
                        "0.00275082, 0.002753054, 0.002755064, 0.002756883, 0.002761006, 0.002764067, 0.002767146, 0.002771214, 0.00277511, 0.002780028, 0.002789957, 0.002796824, 0.0028018, 0.002810079, 0.00281475, 0.002817735, 0.00282213, 0.002824356, 0.002825701", \
                        "0.002776418, 0.002777894, 0.002779225, 0.002781193, 0.002783177, 0.002785391, 0.002787074, 0.002791708, 0.002792744, 0.002792137, 0.002800179, 0.00280361, 0.002807336, 0.002813947, 0.002817914, 0.002820541, 0.002830516, 0.002826624, 0.002827902", \
                        "0.002791422, 0.002792459, 0.002793407, 0.002794277, 0.002796271, 0.002798263, 0.002799171, 0.00280174, 0.002803871, 0.002804721, 0.002804696, 0.002808311, 0.002811178, 0.002816529, 0.002819917, 0.002822235, 0.002825875, 0.002827826, 0.002829041", \
                        "0.002801429, 0.002802187, 0.002802886, 0.002803531, 0.00280503, 0.002806265, 0.002807298, 0.002809106, 0.002813976, 0.002811852, 0.002813367, 0.002811829, 0.002814094, 0.002827923, 0.002821396, 0.002823447, 0.002826764, 0.002828592, 0.002829746", \
                        "0.002815537, 0.002815929, 0.0028163, 0.002816649, 0.002818036, 0.002818176, 0.002818765, 0.002819948, 0.0028206, 0.002821035, 0.002821013, 0.002820691, 0.002818811, 0.00282211, 0.002823835, 0.002825398, 0.002828092, 0.002829665, 0.00283069", \
                        "0.0028238, 0.002823986, 0.002824165, 0.002824953, 0.002824817, 0.002825223, 0.002825575, 0.002826303, 0.002826722, 0.002826915, 0.002827685, 0.002827148, 0.002827349, 0.002824004, 0.002825556, 0.002826767, 0.00282897, 0.002831946, 0.002831238", \
                        "0.002829279, 0.002829353, 0.002829428, 0.002829509, 0.002829736, 0.002829959, 0.002830159, 0.002830578, 0.002830821, 0.002830937, 0.002830807, 0.002831065, 0.002830908, 0.002825687, 0.002826869, 0.002827821, 0.002829636, 0.002830808, 0.002831619", \
                        "0.002836936, 0.00283688, 0.002836837, 0.002836802, 0.00283674, 0.002836712, 0.002836708, 0.002836725, 0.002836723, 0.002836751, 0.002836484, 0.00283638, 0.002836029, 0.002834031, 0.002829002, 0.002829576, 0.002830762, 0.002831605, 0.002832227", \
                        "0.002841347, 0.002841238, 0.002841142, 0.002841058, 0.00284087, 0.002840727, 0.002840612, 0.002840407, 0.002840264, 0.002840131, 0.002839732, 0.00283937, 0.002838905, 0.002837375, 0.002836972, 0.002830577, 0.00283158, 0.00283219, 0.002832666", \
                        "0.002844238, 0.002844105, 0.002843985, 0.002843877, 0.002843627, 0.002843424, 0.002843252, 0.002843525, 0.002842672, 0.002842491, 0.002842023, 0.002841717, 0.002841165, 0.002839818, 0.002838739, 0.002833499, 0.002832219, 0.002832659, 0.002833023", \
                        "0.002848451, 0.002848068, 0.002847933, 0.002848197, 0.002847506, 0.002847249, 0.002847025, 0.002846542, 0.002846166, 0.002845891, 0.002845282, 0.002844867, 0.002844487, 0.002845874, 0.002842248, 0.002841765, 0.002835581, 0.002833486, 0.002833672", \
                        "0.002850591, 0.002850442, 0.002850302, 0.002850175, 0.002849851, 0.002849683, 0.002849305, 0.002848728, 0.002848304, 0.002847974, 0.002847265, 0.002846748, 0.002846388, 0.002845342, 0.002844654, 0.002843653, 0.00283861, 0.002836498, 0.002834295", \
                        "0.002852507, 0.002852232, 0.002852093, 0.002851959, 0.002851631, 0.002851339, 0.002851074, 0.002850473, 0.002849986, 0.002849568, 0.002848691, 0.002848169, 0.00284772, 0.002846744, 0.002846035, 0.002845044, 0.002843107, 0.002838383, 0.002837002", \
                        "0.002854881, 0.002854751, 0.002854627, 0.002854508, 0.002854208, 0.002853935, 0.002853683, 0.002853542, 0.002852596, 0.002852162, 0.002851258, 0.002850558, 0.002850047, 0.002848881, 0.002848128, 0.002847675, 0.002845974, 0.002844347, 0.002841209", \
                        "0.002856278, 0.002856165, 0.002856056, 0.002855952, 0.002855942, 0.00285544, 0.002855212, 0.00285466, 0.002854186, 0.002853779, 0.002852869, 0.002852173, 0.002851616, 0.002850505, 0.002849596, 0.002848992, 0.002847538, 0.002844098, 0.00284617", \
                        "0.00285717, 0.002857071, 0.002856975, 0.002856882, 0.002856646, 0.002856425, 0.002856217, 0.002855713, 0.002855273, 0.002854879, 0.002854016, 0.002853297, 0.002852725, 0.002851617, 0.0028508, 0.002850065, 0.002848623, 0.00284746, 0.002846883" \
                    );
                }
                receiver_capacitance1_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.002258724, 0.002302947, 0.002340905, 0.002373461, 0.002440252, 0.00248686, 0.002520687, 0.002576481, 0.002607136, 0.002626051, 0.002652528, 0.002663242, 0.002671215, 0.002682082, 0.002687224, 0.002690218, 0.002694273, 0.002696187, 0.002697301", \
                        "0.002337166, 0.002368261, 0.002396193, 0.002421036, 0.002474366, 0.002513348, 0.002542504, 0.002592166, 0.002620289, 0.002637977, 0.002663085, 0.002674714, 0.002681333, 0.002689449, 0.00269437, 0.002697238, 0.002701128, 0.002702965, 0.002704035", \
                        "0.002402158, 0.002423455, 0.002443614, 0.002462245, 0.002504187, 0.002536328, 0.002561105, 0.00260468, 0.002630107, 0.002646398, 0.002669886, 0.002681019, 0.002687467, 0.002693463, 0.002698156, 0.002700897, 0.002704621, 0.002706382, 0.002707409", \
                        "0.002457282, 0.002471096, 0.002485116, 0.00249869, 0.002530988, 0.002557072, 0.002577848, 0.002615648, 0.002638401, 0.002653252, 0.002675054, 0.002685599, 0.002691366, 0.0026992, 0.002700566, 0.00270318, 0.00270674, 0.002708427, 0.002709411", \
                        "0.002558531, 0.002560413, 0.002564263, 0.002569229, 0.002584297, 0.002598921, 0.002611818, 0.002637718, 0.002654686, 0.002666301, 0.002684149, 0.002693217, 0.002700666, 0.002705199, 0.002707271, 0.002706339, 0.002715258, 0.002711041, 0.002711929", \
                        "0.002635867, 0.002629871, 0.002626931, 0.002625968, 0.002628629, 0.002634514, 0.002641122, 0.002656977, 0.002668789, 0.002677579, 0.002691455, 0.002698976, 0.002703516, 0.002709348, 0.002711357, 0.002714395, 0.002711178, 0.002712529, 0.002713323", \
                        "0.002696747, 0.002685414, 0.002677713, 0.00267252, 0.002666054, 0.002665211, 0.002666787, 0.002674241, 0.002681509, 0.002687418, 0.002697884, 0.002703882, 0.00270763, 0.002712728, 0.002715, 0.002717669, 0.002712414, 0.002713601, 0.002714301", \
                        "0.002789848, 0.002773512, 0.002760601, 0.002750282, 0.002731614, 0.002721202, 0.002714893, 0.002708112, 0.002707039, 0.002707691, 0.002710877, 0.002713567, 0.002715496, 0.002718361, 0.002719837, 0.002720416, 0.002719664, 0.002715459, 0.002715947", \
                        "0.002852867, 0.002833181, 0.002818067, 0.002805829, 0.002781358, 0.002764726, 0.002752865, 0.002735277, 0.002728345, 0.002725042, 0.002722257, 0.002722028, 0.0027223, 0.002723138, 0.002723434, 0.002723515, 0.002722706, 0.002722325, 0.002720973", \
                        "0.002904734, 0.002879366, 0.002860529, 0.002845972, 0.00281859, 0.002799897, 0.0027859, 0.00276226, 0.002749445, 0.002741735, 0.002732737, 0.00272973, 0.002728483, 0.002727265, 0.00272678, 0.002726566, 0.002725214, 0.002724418, 0.002722895", \
                        "0.003009151, 0.002970939, 0.002942611, 0.002920749, 0.002880974, 0.002855942, 0.002838425, 0.002808551, 0.002790148, 0.002777472, 0.002758531, 0.002749481, 0.0027442, 0.002738158, 0.002734603, 0.002732966, 0.002730205, 0.002728468, 0.002727576", \
                        "0.003099912, 0.003051198, 0.003014657, 0.002986197, 0.002933975, 0.002901004, 0.002878239, 0.002841446, 0.002819618, 0.002804802, 0.002780353, 0.002766983, 0.00275889, 0.002747447, 0.002742259, 0.00273914, 0.00273463, 0.002732287, 0.002730932", \
                        "0.003179968, 0.003123213, 0.003079888, 0.003045825, 0.002982462, 0.002942098, 0.002914076, 0.002868789, 0.00284325, 0.002826239, 0.002798494, 0.002782393, 0.002771862, 0.002756663, 0.002749278, 0.002745976, 0.002738849, 0.002735655, 0.002733729", \
                        "0.003333416, 0.003264766, 0.003210398, 0.003166482, 0.003082555, 0.003027574, 0.002988807, 0.00292536, 0.002889632, 0.002866517, 0.002831021, 0.00281097, 0.002797426, 0.002775935, 0.002764452, 0.002757377, 0.002747403, 0.002742411, 0.002739463", \
                        "0.003452782, 0.003379309, 0.00331893, 0.003268869, 0.003170257, 0.003103757, 0.003056042, 0.002976664, 0.002931541, 0.002901994, 0.002857469, 0.00283346, 0.002817737, 0.002792378, 0.002777935, 0.00276879, 0.002755361, 0.002748579, 0.002744494", \
                        "0.003547202, 0.003472814, 0.003409978, 0.003356519, 0.003247984, 0.003172604, 0.00311754, 0.003024345, 0.002970379, 0.002935108, 0.002881586, 0.002853135, 0.002835017, 0.002806451, 0.002790103, 0.002779184, 0.002762867, 0.002754447, 0.002749332", \
                        "0.003676413, 0.003636044, 0.003572607, 0.003515465, 0.003396643, 0.003308697, 0.003241772, 0.003123669, 0.003052777, 0.003005553, 0.00293276, 0.002893998, 0.002869678, 0.00283336, 0.002813362, 0.002800036, 0.002778572, 0.002766998, 0.002759722", \
                        "0.003693845, 0.003688966, 0.003673442, 0.00363856, 0.003512513, 0.00341946, 0.003346023, 0.003211022, 0.00312692, 0.003069765, 0.002980109, 0.002931668, 0.002901227, 0.002856333, 0.002832659, 0.002817224, 0.002792445, 0.002778347, 0.002769322", \
                        "0.003696035, 0.003695429, 0.003693352, 0.003687019, 0.00361259, 0.00351071, 0.003434196, 0.003288408, 0.003194248, 0.003128926, 0.003024525, 0.002967288, 0.002931047, 0.002877596, 0.002849828, 0.002832241, 0.00280461, 0.002788704, 0.002778205" \
                    );
                }
                receiver_capacitance2_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002616376, 0.002621016, 0.002624555, 0.002627373, 0.002631958, 0.002631448, 0.002631808, 0.002630101, 0.002627425, 0.002624892, 0.002619801, 0.002616546, 0.002614359, 0.002611023, 0.00260929, 0.002608233, 0.002606736, 0.002606001, 0.00260556", \
                        "0.002665089, 0.002660676, 0.002657498, 0.002655078, 0.002650601, 0.002646968, 0.002642847, 0.002637348, 0.002633051, 0.002629596, 0.002623135, 0.002619081, 0.002616344, 0.002612117, 0.00260989, 0.00260852, 0.002606568, 0.002605605, 0.002605031", \
                        "0.002717633, 0.002704365, 0.002694695, 0.002687273, 0.002673891, 0.002665326, 0.002659049, 0.002646842, 0.002640243, 0.002635477, 0.002627212, 0.002622232, 0.002618898, 0.002613747, 0.00261102, 0.002609338, 0.002606934, 0.002605745, 0.002605036", \
                        "0.002773104, 0.002750662, 0.00273429, 0.002721784, 0.002699268, 0.002685452, 0.002675313, 0.002660788, 0.002648448, 0.002642111, 0.002631717, 0.00262569, 0.002621711, 0.0026156, 0.002612371, 0.002610376, 0.002607521, 0.002606108, 0.002605264", \
                        "0.002907383, 0.00286336, 0.002831214, 0.002806681, 0.002762676, 0.002735531, 0.00271717, 0.002687828, 0.002671766, 0.002659223, 0.002647911, 0.002634333, 0.002628685, 0.002620249, 0.002615856, 0.002613143, 0.002612091, 0.002607336, 0.002606186", \
                        "0.00304058, 0.002976809, 0.002929795, 0.002893725, 0.002828754, 0.00278859, 0.002761271, 0.002718049, 0.002694015, 0.002679289, 0.002655404, 0.002643654, 0.002636271, 0.002625346, 0.002619689, 0.002616212, 0.002611249, 0.002608793, 0.002607327", \
                        "0.003166247, 0.003086335, 0.003026266, 0.00297969, 0.002895015, 0.002842301, 0.002806292, 0.002749504, 0.002718407, 0.002698235, 0.002668844, 0.002653239, 0.002643982, 0.002632396, 0.002623598, 0.002619375, 0.002613352, 0.002610368, 0.002608584", \
                        "0.003417468, 0.00331567, 0.003232028, 0.003166285, 0.003043231, 0.002964389, 0.002909813, 0.002822562, 0.002774834, 0.002744639, 0.002700811, 0.002678403, 0.002662277, 0.00264278, 0.00263269, 0.002626701, 0.002618215, 0.002614024, 0.002611519", \
                        "0.003574958, 0.003501511, 0.003419286, 0.003339327, 0.003181265, 0.003080887, 0.003010127, 0.002895097, 0.002831348, 0.0027909, 0.002730735, 0.002700699, 0.002681599, 0.002654875, 0.002641897, 0.002634087, 0.002623099, 0.002618074, 0.002614477", \
                        "0.003645984, 0.003606704, 0.003553051, 0.003489283, 0.003314757, 0.003190566, 0.003105802, 0.002965974, 0.002887229, 0.002836873, 0.002762574, 0.00272404, 0.002700659, 0.002667338, 0.002651217, 0.002641556, 0.002628023, 0.002621401, 0.002617456", \
                        "0.003688495, 0.003682207, 0.003670277, 0.003651113, 0.003562312, 0.003438107, 0.003317298, 0.003120526, 0.003011525, 0.002940318, 0.002833563, 0.002778227, 0.002744519, 0.00269751, 0.002672754, 0.00265877, 0.002639308, 0.002629846, 0.002624229", \
                        "0.003695209, 0.003694377, 0.003692329, 0.003688174, 0.003659723, 0.003598567, 0.003509891, 0.0032677, 0.003128403, 0.003039357, 0.002903225, 0.002831935, 0.002788217, 0.002726272, 0.00269465, 0.002676863, 0.002650608, 0.002638279, 0.002630978", \
                        "0.003697484, 0.003697405, 0.003697106, 0.003696324, 0.003688571, 0.003664982, 0.003619376, 0.003420127, 0.00324111, 0.003133291, 0.002970779, 0.002884256, 0.002830933, 0.002754687, 0.002716749, 0.002694302, 0.002661891, 0.002646689, 0.002637698", \
                        "0.003699798, 0.003699872, 0.003699935, 0.00369998, 0.003699798, 0.003698004, 0.003691851, 0.003630852, 0.003500167, 0.003351648, 0.003118048, 0.003000727, 0.002926716, 0.002819153, 0.002765704, 0.002732953, 0.002688123, 0.002665972, 0.002653087", \
                        "0.003700726, 0.003700823, 0.003700912, 0.003700992, 0.003701182, 0.003701226, 0.003700704, 0.0036877, 0.00363689, 0.003542249, 0.003259918, 0.003110438, 0.003018475, 0.002882699, 0.002813581, 0.002772135, 0.002713802, 0.002685286, 0.002668451", \
                        "0.003700984, 0.00370109, 0.003701189, 0.003701285, 0.003701516, 0.00370171, 0.003701824, 0.003699632, 0.003683776, 0.003640442, 0.003411591, 0.003215745, 0.003105808, 0.002944235, 0.002860907, 0.002810568, 0.002739478, 0.002704786, 0.002683675", \
                        "0.003701123, 0.003701222, 0.003701317, 0.003701408, 0.003701638, 0.003701848, 0.003702042, 0.003702437, 0.003701946, 0.003697509, 0.003629205, 0.00347031, 0.003305205, 0.003078878, 0.002966109, 0.002896517, 0.002796743, 0.002747929, 0.002718823", \
                        "0.00370113, 0.003701217, 0.003701302, 0.003701383, 0.003701593, 0.003701789, 0.00370197, 0.00370241, 0.003702746, 0.003702646, 0.003688574, 0.003622684, 0.003501935, 0.003205562, 0.003065624, 0.002978773, 0.002852975, 0.002790223, 0.002752692", \
                        "0.003701112, 0.003701189, 0.003701264, 0.003701337, 0.003701526, 0.003701703, 0.003701871, 0.003702282, 0.003702637, 0.003702922, 0.003700778, 0.003679223, 0.003618472, 0.003341613, 0.00316006, 0.003057743, 0.002907822, 0.002832087, 0.002786708" \
                    );
                }
                receiver_capacitance2_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.003638457, 0.003494848, 0.003386138, 0.003300701, 0.003142549, 0.003042505, 0.002973817, 0.002865635, 0.002807809, 0.00277213, 0.002721226, 0.002694969, 0.00268041, 0.002660475, 0.00265099, 0.002645447, 0.002637908, 0.002634336, 0.002632252", \
                        "0.003980421, 0.00382714, 0.00367235, 0.003544491, 0.00332931, 0.003196539, 0.003104653, 0.002958291, 0.002879001, 0.002829586, 0.002758632, 0.002723683, 0.002702608, 0.002672499, 0.002658803, 0.002650775, 0.002639823, 0.002634619, 0.002631577", \
                        "0.004068892, 0.004005361, 0.003919922, 0.00381627, 0.003528428, 0.003345268, 0.003230907, 0.003049478, 0.002950122, 0.002887693, 0.002797368, 0.002752483, 0.002725413, 0.002686686, 0.002668819, 0.002658319, 0.002643959, 0.002637125, 0.002633128", \
                        "0.004052361, 0.004027635, 0.003992353, 0.003943868, 0.003750135, 0.003523205, 0.00335911, 0.003138591, 0.00302027, 0.002945438, 0.002836385, 0.002781763, 0.002749198, 0.00270288, 0.002679651, 0.002666696, 0.002648956, 0.0026405, 0.00263555", \
                        "0.003971494, 0.003969158, 0.003964163, 0.00395664, 0.003918894, 0.003840856, 0.003717317, 0.003354264, 0.003178078, 0.003075884, 0.002925813, 0.002849548, 0.002803344, 0.002738729, 0.002707573, 0.002687369, 0.002663739, 0.00264968, 0.002642537", \
                        "0.003901959, 0.003907797, 0.003910615, 0.003911371, 0.003906317, 0.003889726, 0.00385381, 0.003630861, 0.003356859, 0.003204521, 0.003013583, 0.002916717, 0.002857735, 0.002774635, 0.002734199, 0.002710608, 0.002675431, 0.002659541, 0.002650217", \
                        "0.003845691, 0.003856969, 0.003864607, 0.003869735, 0.00387586, 0.003875077, 0.003867421, 0.003782214, 0.003580583, 0.003360929, 0.003099723, 0.002982885, 0.002911527, 0.002810273, 0.002760299, 0.002731619, 0.002689199, 0.002669631, 0.002658137", \
                        "0.003758588, 0.003774888, 0.003787761, 0.003798046, 0.003816626, 0.003826938, 0.003833051, 0.003834766, 0.003802943, 0.003712514, 0.003323857, 0.003132435, 0.003033002, 0.00289203, 0.002821877, 0.002779979, 0.002722426, 0.002693169, 0.002676718", \
                        "0.003698753, 0.003718407, 0.003733494, 0.003745706, 0.003770112, 0.003786683, 0.003798483, 0.003815672, 0.003818817, 0.003804043, 0.003602678, 0.003306155, 0.003153014, 0.002971998, 0.002882762, 0.002829112, 0.00275455, 0.002717624, 0.002696278", \
                        "0.003648881, 0.003674297, 0.003693038, 0.003707573, 0.003734902, 0.003753544, 0.003767494, 0.003791004, 0.00380349, 0.003808012, 0.003745009, 0.003528532, 0.003295888, 0.003050653, 0.002942472, 0.002877186, 0.002786341, 0.002741678, 0.00271579", \
                        "0.003547006, 0.003585198, 0.003613508, 0.003635352, 0.003675086, 0.003700081, 0.003717563, 0.003747354, 0.003765679, 0.003778249, 0.003792864, 0.003763114, 0.003654444, 0.003241535, 0.003075904, 0.002985269, 0.002858179, 0.002795931, 0.002758462", \
                        "0.003457741, 0.00350631, 0.003542835, 0.00357128, 0.003623467, 0.003656407, 0.003679143, 0.003716117, 0.003737633, 0.003752392, 0.003776503, 0.003785237, 0.003767766, 0.003507047, 0.003216498, 0.00309056, 0.002928436, 0.002848754, 0.002800947", \
                        "0.003378411, 0.003435149, 0.003478459, 0.003512557, 0.003575839, 0.003616176, 0.003644172, 0.003689399, 0.003714885, 0.003731847, 0.003759466, 0.003774996, 0.003780841, 0.003684115, 0.003411505, 0.003202317, 0.002997205, 0.00290082, 0.002843", \
                        "0.003226062, 0.003294697, 0.003349052, 0.003392956, 0.003476856, 0.003531812, 0.003570558, 0.003633955, 0.00366964, 0.003692716, 0.003728121, 0.00374809, 0.003761494, 0.003774225, 0.00371517, 0.003551735, 0.003155853, 0.003018297, 0.002938086", \
                        "0.003107289, 0.003180748, 0.003241115, 0.003291165, 0.003389752, 0.003456231, 0.003503927, 0.003583261, 0.003628516, 0.003657859, 0.003702306, 0.003726247, 0.003741908, 0.00376659, 0.003770214, 0.003728171, 0.0033699, 0.003134937, 0.003030578", \
                        "0.003013244, 0.003087619, 0.003150444, 0.003203893, 0.003312405, 0.003387766, 0.003442811, 0.003535966, 0.003589897, 0.003625138, 0.00367859, 0.00370698, 0.003725045, 0.003753455, 0.003768288, 0.003767454, 0.003586934, 0.003276669, 0.003122864", \
                        "0.002884509, 0.002924867, 0.002988293, 0.003045427, 0.003164228, 0.003252156, 0.003319065, 0.003437134, 0.003507996, 0.003555194, 0.003627928, 0.00366664, 0.003690916, 0.003727132, 0.003747033, 0.003760063, 0.003758058, 0.003634587, 0.003409267", \
                        "0.002867332, 0.0028722, 0.002887715, 0.002922588, 0.003048615, 0.003141652, 0.003215075, 0.003350044, 0.003434119, 0.003491251, 0.003580855, 0.003629252, 0.003659653, 0.00370446, 0.003728059, 0.003743421, 0.003765965, 0.003751004, 0.003657455", \
                        "0.002865304, 0.002865899, 0.002867966, 0.002874418, 0.002948702, 0.003050567, 0.003127067, 0.003272826, 0.003366962, 0.003432262, 0.003536615, 0.003593812, 0.003630018, 0.00368339, 0.00371109, 0.003728618, 0.003755942, 0.003766614, 0.003745867" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_19x19_inv_1") {
                    values ( \
                        "0.01534405, 0.01826693, 0.02118964, 0.02411151, 0.03191595, 0.03971449, 0.04751312, 0.06833556, 0.0891588, 0.1099802, 0.1655785, 0.2211757, 0.2767737, 0.4252358, 0.5736984, 0.72216, 1.118603, 1.515038, 1.911484", \
                        "0.01534397, 0.018267, 0.02118964, 0.02411157, 0.03191248, 0.03971364, 0.04751294, 0.0683372, 0.08916097, 0.1099802, 0.1655801, 0.2211764, 0.2767738, 0.4252361, 0.5736988, 0.7221602, 1.118603, 1.515038, 1.911484", \
                        "0.01534397, 0.01826705, 0.02118947, 0.02411168, 0.03191349, 0.03971394, 0.0475131, 0.06834162, 0.08915892, 0.1099829, 0.1655789, 0.2211776, 0.2767738, 0.4252363, 0.5736991, 0.7221603, 1.118603, 1.515038, 1.911484", \
                        "0.01534339, 0.01826653, 0.02118928, 0.02411141, 0.03191288, 0.03971362, 0.04751333, 0.06833602, 0.0891609, 0.1099824, 0.1655791, 0.2211764, 0.2767751, 0.425236, 0.5736989, 0.7221607, 1.118603, 1.515038, 1.911484", \
                        "0.01587343, 0.01846043, 0.02119357, 0.02411177, 0.03191309, 0.039714, 0.04751146, 0.06833805, 0.08916202, 0.1099827, 0.1655831, 0.221182, 0.2767791, 0.4252382, 0.5736996, 0.7221618, 1.118604, 1.515039, 1.911485", \
                        "0.01743035, 0.01978457, 0.02225371, 0.0248145, 0.03197213, 0.03971393, 0.04751146, 0.06833879, 0.08916241, 0.1099846, 0.1655898, 0.2211797, 0.2767821, 0.42524, 0.5737031, 0.7221608, 1.118605, 1.51504, 1.911484", \
                        "0.01935107, 0.02148357, 0.02375793, 0.02614286, 0.0328938, 0.04003843, 0.04751342, 0.06833802, 0.08916081, 0.1099853, 0.1655857, 0.2211935, 0.2767894, 0.425245, 0.5737043, 0.7221646, 1.118607, 1.515039, 1.911485", \
                        "0.02440431, 0.0263841, 0.02823071, 0.03024336, 0.03613951, 0.04256232, 0.04935165, 0.06862986, 0.08916026, 0.109985, 0.1655877, 0.2211873, 0.2767984, 0.4252549, 0.5737061, 0.7221701, 1.118608, 1.515042, 1.911488", \
                        "0.02807674, 0.03074479, 0.03321624, 0.03531353, 0.04043533, 0.04621691, 0.05243694, 0.0704619, 0.08979042, 0.1099834, 0.1655862, 0.221181, 0.2767891, 0.4252683, 0.573707, 0.7221734, 1.118615, 1.515042, 1.911491", \
                        "0.03156987, 0.03447723, 0.03716027, 0.03966984, 0.04542586, 0.05062363, 0.05633399, 0.07320115, 0.09158612, 0.1109417, 0.1655841, 0.2211879, 0.2767884, 0.4252778, 0.5737312, 0.7221893, 1.118612, 1.515043, 1.911494", \
                        "0.03892922, 0.04239721, 0.04556585, 0.04850034, 0.05554755, 0.06181319, 0.06727842, 0.08183633, 0.09828145, 0.1159611, 0.1669017, 0.2211862, 0.2767872, 0.4252589, 0.5737725, 0.722202, 1.118646, 1.515062, 1.911487", \
                        "0.04543947, 0.04945933, 0.0531062, 0.05647108, 0.06447216, 0.07149279, 0.07786968, 0.09255173, 0.1073412, 0.1235448, 0.171227, 0.2228536, 0.2768692, 0.4252524, 0.5737302, 0.7222648, 1.118654, 1.51506, 1.911523", \
                        "0.05126636, 0.05581807, 0.05993682, 0.06372256, 0.07266247, 0.08044403, 0.0874529, 0.1038444, 0.1179227, 0.1328386, 0.1775695, 0.2267989, 0.278802, 0.4252452, 0.573731, 0.7222564, 1.118701, 1.515051, 1.911544", \
                        "0.06286134, 0.06849884, 0.07361241, 0.07831189, 0.089354, 0.0988529, 0.107323, 0.1267183, 0.1433232, 0.1582635, 0.1973118, 0.2416341, 0.2894173, 0.4272476, 0.5737212, 0.7221889, 1.118727, 1.515137, 1.911512", \
                        "0.07280338, 0.07934014, 0.08530091, 0.09080014, 0.1037487, 0.1148833, 0.1247511, 0.1471436, 0.1659963, 0.1827465, 0.2216154, 0.2618227, 0.3058989, 0.435621, 0.5757734, 0.7221839, 1.118634, 1.515085, 1.911547", \
                        "0.08176171, 0.08902413, 0.09569701, 0.1018828, 0.1165279, 0.1291623, 0.1403586, 0.1656421, 0.1867359, 0.2052817, 0.2477206, 0.2854839, 0.326336, 0.4486642, 0.5829375, 0.7243582, 1.118645, 1.515203, 1.911645", \
                        "0.1003431, 0.1088414, 0.1167565, 0.1241711, 0.1419842, 0.1575646, 0.1714569, 0.2029031, 0.228914, 0.2515392, 0.3021435, 0.3447091, 0.3827547, 0.4908045, 0.612897, 0.7439665, 1.119983, 1.515111, 1.911589", \
                        "0.1173957, 0.126754, 0.1355502, 0.1438528, 0.1640459, 0.1819554, 0.1980847, 0.2348707, 0.2654277, 0.2918806, 0.3504469, 0.3988978, 0.4415692, 0.5438477, 0.6555277, 0.7774225, 1.133571, 1.516312, 1.911662", \
                        "0.1336432, 0.1436534, 0.1531073, 0.1620896, 0.1841275, 0.203897, 0.2218587, 0.2632601, 0.2978951, 0.3279439, 0.3941801, 0.4483463, 0.495601, 0.60322, 0.7065728, 0.8203271, 1.15829, 1.526266, 1.912443" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
