/* mlp_split_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("mlp_split_tt") {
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
            capacitance : 0.003365739;
            direction : "input";
            fall_capacitance : 0.002924744;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.003365739;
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
                        "0.002750614, 0.002755793, 0.002760529, 0.002764755, 0.002780505, 0.002783085, 0.00279223, 0.002812031, 0.002826743, 0.002837921, 0.002857447, 0.002868946, 0.002876461, 0.002887734, 0.00289353, 0.002897054, 0.002902012, 0.00290443, 0.00290586", \
                        "0.002796484, 0.002800103, 0.002803358, 0.002806302, 0.002812963, 0.002818934, 0.00282102, 0.002834102, 0.00284438, 0.002852598, 0.002867906, 0.002877519, 0.002884047, 0.002894209, 0.002899606, 0.002902943, 0.002907711, 0.002910066, 0.002911469", \
                        "0.00282354, 0.002826317, 0.002828811, 0.002831044, 0.00283602, 0.002840125, 0.002843742, 0.002848963, 0.002856549, 0.002862799, 0.002875011, 0.002883102, 0.002888789, 0.002897953, 0.002902973, 0.00290613, 0.002910708, 0.002912999, 0.002914372", \
                        "0.00284164, 0.002843861, 0.002845861, 0.002847668, 0.00285176, 0.00285479, 0.002857839, 0.002861825, 0.002865536, 0.002870454, 0.002880383, 0.00288725, 0.002892226, 0.002900505, 0.002905176, 0.002908161, 0.002912555, 0.002914782, 0.002916127", \
                        "0.002867254, 0.002868724, 0.002870047, 0.002872042, 0.002873969, 0.002876162, 0.002877824, 0.002882441, 0.002883379, 0.002882563, 0.002890819, 0.002894036, 0.002897762, 0.002904372, 0.00290834, 0.002910967, 0.002921242, 0.00291705, 0.002918328", \
                        "0.002882264, 0.002883297, 0.00288424, 0.002885105, 0.002887083, 0.002889074, 0.002889951, 0.002892476, 0.002894563, 0.002895369, 0.002895122, 0.002898736, 0.002901603, 0.002906955, 0.002910343, 0.00291266, 0.0029163, 0.002918252, 0.002919466", \
                        "0.002892275, 0.00289303, 0.002893725, 0.002894366, 0.002895853, 0.002897076, 0.002898096, 0.002899869, 0.002904837, 0.002902544, 0.002903964, 0.002902255, 0.00290452, 0.002918731, 0.002911822, 0.002913872, 0.00291719, 0.002919018, 0.002920171", \
                        "0.002906387, 0.002906778, 0.002907147, 0.002907493, 0.002908896, 0.002909005, 0.002909586, 0.002910746, 0.002911374, 0.002911784, 0.002911696, 0.002911307, 0.002909237, 0.002912555, 0.002914261, 0.002915824, 0.002918518, 0.00292009, 0.002921116", \
                        "0.002914654, 0.002914838, 0.002915015, 0.002915829, 0.00291566, 0.00291606, 0.002916407, 0.002917119, 0.002917519, 0.002917694, 0.002918414, 0.002917825, 0.002917976, 0.002914429, 0.002915982, 0.002917193, 0.002919396, 0.002922437, 0.002921664", \
                        "0.002920136, 0.002920207, 0.00292028, 0.00292036, 0.002920583, 0.002920802, 0.002920997, 0.002921404, 0.002921633, 0.002921735, 0.002921565, 0.002921781, 0.002921583, 0.002916112, 0.002917295, 0.002918247, 0.002920062, 0.002921233, 0.002922045", \
                        "0.002927796, 0.002927738, 0.002927693, 0.002927656, 0.002927592, 0.00292756, 0.002927553, 0.002927562, 0.002927553, 0.002927571, 0.002927277, 0.002927145, 0.002926766, 0.002924692, 0.002919428, 0.002920001, 0.002921188, 0.002922031, 0.002922652", \
                        "0.002932209, 0.002932099, 0.002932001, 0.002931915, 0.002931724, 0.002931579, 0.002931461, 0.00293125, 0.002931101, 0.002930962, 0.002930544, 0.002930161, 0.002929675, 0.002928086, 0.002927624, 0.002921023, 0.002922005, 0.002922615, 0.002923092", \
                        "0.002935101, 0.002934967, 0.002934846, 0.002934737, 0.002934483, 0.002934278, 0.002934103, 0.002934395, 0.002933514, 0.002933328, 0.002932846, 0.002932524, 0.002931955, 0.002930562, 0.002929434, 0.002924018, 0.002922644, 0.002923085, 0.002923449", \
                        "0.002939327, 0.002938933, 0.002938796, 0.002939076, 0.002938366, 0.002938107, 0.002937881, 0.002937394, 0.002937014, 0.002936736, 0.002936117, 0.002935692, 0.002935302, 0.002936734, 0.002933, 0.002932483, 0.002926095, 0.002923912, 0.002924098", \
                        "0.002941459, 0.002941308, 0.002941168, 0.002941039, 0.002940714, 0.002940547, 0.002940164, 0.002939583, 0.002939155, 0.002938823, 0.002938107, 0.002937583, 0.002937215, 0.002936147, 0.002935435, 0.002934409, 0.002929198, 0.002927008, 0.002924727", \
                        "0.00294338, 0.0029431, 0.00294296, 0.002942824, 0.002942495, 0.002942201, 0.002941935, 0.00294133, 0.00294084, 0.00294042, 0.002939537, 0.002939009, 0.002938555, 0.002937561, 0.002936834, 0.002935823, 0.00293383, 0.002928954, 0.002927509", \
                        "0.002945752, 0.00294562, 0.002945495, 0.002945376, 0.002945075, 0.0029448, 0.002944547, 0.002944418, 0.002943454, 0.002943018, 0.002942109, 0.002941404, 0.00294089, 0.002939713, 0.002938949, 0.002938495, 0.002936745, 0.002935079, 0.002931846", \
                        "0.002947149, 0.002947036, 0.002946926, 0.002946821, 0.002946819, 0.002946306, 0.002946077, 0.002945523, 0.002945046, 0.002944637, 0.002943723, 0.002943023, 0.002942463, 0.002941344, 0.002940427, 0.002939814, 0.002938334, 0.002934792, 0.002936937", \
                        "0.002948042, 0.002947942, 0.002947846, 0.002947753, 0.002947515, 0.002947293, 0.002947084, 0.002946577, 0.002946135, 0.00294574, 0.002944872, 0.00294415, 0.002943575, 0.00294246, 0.002941638, 0.002940895, 0.002939433, 0.002938248, 0.002937667" \
                    );
                }
                receiver_capacitance1_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.002349584, 0.002393794, 0.002431748, 0.0024643, 0.002531082, 0.002577679, 0.002611494, 0.002667258, 0.002697881, 0.002716765, 0.002743159, 0.002753668, 0.00276164, 0.002772508, 0.00277765, 0.002780643, 0.002784699, 0.002786613, 0.002787727", \
                        "0.002428019, 0.002459112, 0.002487042, 0.002511882, 0.002565207, 0.002604182, 0.00263333, 0.002682973, 0.002711075, 0.002728741, 0.002753791, 0.002765362, 0.002771922, 0.002779875, 0.002784795, 0.002787664, 0.002791553, 0.00279339, 0.00279446", \
                        "0.002493014, 0.002514309, 0.002534465, 0.002553095, 0.002595032, 0.002627168, 0.00265194, 0.002695501, 0.002720913, 0.002737189, 0.002760633, 0.002771721, 0.002778125, 0.002783889, 0.002788581, 0.002791323, 0.002795046, 0.002796808, 0.002797835", \
                        "0.00254814, 0.002561951, 0.00257597, 0.002589542, 0.002621835, 0.002647916, 0.002668688, 0.002706478, 0.002729219, 0.002744058, 0.002765826, 0.002776334, 0.002782065, 0.002789803, 0.002790992, 0.002793606, 0.002797165, 0.002798852, 0.002799837", \
                        "0.002649392, 0.002651272, 0.00265512, 0.002660085, 0.002675149, 0.00268977, 0.002702664, 0.002728557, 0.002745518, 0.002757126, 0.002774951, 0.002783996, 0.002791518, 0.002795886, 0.00279789, 0.002796764, 0.002805984, 0.002801467, 0.002802355", \
                        "0.002726734, 0.002720731, 0.00271779, 0.002716826, 0.002719484, 0.002725366, 0.002731971, 0.00274782, 0.002759628, 0.00276842, 0.002782272, 0.002789777, 0.002794299, 0.00280008, 0.002802037, 0.002805133, 0.002801603, 0.002802955, 0.002803748", \
                        "0.002787611, 0.002776276, 0.002768573, 0.00276338, 0.002756911, 0.002756065, 0.002757639, 0.002765088, 0.002772351, 0.002778256, 0.00278871, 0.002794695, 0.002798429, 0.002803488, 0.002805718, 0.002808456, 0.00280284, 0.002804027, 0.002804727", \
                        "0.002880714, 0.002864377, 0.002851465, 0.002841144, 0.002822474, 0.00281206, 0.002805749, 0.002798964, 0.002797887, 0.002798536, 0.002801713, 0.002804395, 0.002806316, 0.002809155, 0.002810603, 0.002811153, 0.002810323, 0.002805884, 0.002806373", \
                        "0.002943734, 0.002924047, 0.002908931, 0.002896692, 0.00287222, 0.002855586, 0.002843723, 0.002826131, 0.002819196, 0.00281589, 0.002813098, 0.002812864, 0.00281313, 0.00281395, 0.002814225, 0.002814285, 0.002813417, 0.002812976, 0.002811564", \
                        "0.002995601, 0.002970236, 0.002951395, 0.002936837, 0.002909453, 0.002890759, 0.00287676, 0.002853117, 0.002840305, 0.002832586, 0.002823582, 0.00282057, 0.002819318, 0.002818087, 0.002817586, 0.002817355, 0.002815957, 0.002815112, 0.00281354", \
                        "0.00310002, 0.003061807, 0.003033478, 0.003011616, 0.002971839, 0.002946806, 0.002929288, 0.00289941, 0.002881005, 0.002868327, 0.002849381, 0.002840326, 0.002835042, 0.002829018, 0.002825427, 0.00282378, 0.002820988, 0.002819219, 0.002818293", \
                        "0.003190789, 0.003142067, 0.003105525, 0.003077065, 0.003024842, 0.002991869, 0.002969103, 0.002932319, 0.002910478, 0.002895659, 0.002871206, 0.002857833, 0.002849736, 0.002838286, 0.002833091, 0.002829965, 0.002825433, 0.002823066, 0.002821687", \
                        "0.003270838, 0.003214082, 0.003170756, 0.003136695, 0.003073329, 0.003032964, 0.003004941, 0.002959652, 0.002934111, 0.002917098, 0.002889349, 0.002873245, 0.002862711, 0.002847506, 0.002840115, 0.002836848, 0.002829664, 0.002826452, 0.002824506", \
                        "0.003424287, 0.003355636, 0.003301268, 0.003257351, 0.003173423, 0.003118442, 0.003079673, 0.003016225, 0.002980496, 0.002957379, 0.00292188, 0.002901825, 0.002888279, 0.002866783, 0.002855295, 0.002848216, 0.002838232, 0.002833228, 0.002830275", \
                        "0.003543653, 0.00347018, 0.0034098, 0.003359739, 0.003261127, 0.003194625, 0.00314691, 0.00306753, 0.003022413, 0.002992858, 0.002948329, 0.002924318, 0.002908593, 0.002883229, 0.002868782, 0.002859633, 0.002846197, 0.002839407, 0.002835313", \
                        "0.003638074, 0.003563686, 0.003500849, 0.00344739, 0.003338854, 0.003263473, 0.003208408, 0.003115212, 0.003061245, 0.003025973, 0.002972448, 0.002943995, 0.002925875, 0.002897304, 0.002880954, 0.002870031, 0.002853707, 0.002845281, 0.002840159", \
                        "0.003767286, 0.003726916, 0.003663479, 0.003606337, 0.003487513, 0.003399567, 0.003332642, 0.003214537, 0.003143644, 0.00309642, 0.003023624, 0.002984861, 0.002960539, 0.002924217, 0.002904216, 0.00289089, 0.002869418, 0.002857839, 0.002850558", \
                        "0.003784718, 0.003779839, 0.003764314, 0.003729432, 0.003603385, 0.003510331, 0.003436893, 0.003301891, 0.003217788, 0.003160632, 0.003070975, 0.003022532, 0.00299209, 0.002947192, 0.002923516, 0.002908079, 0.002883294, 0.002869192, 0.002860164", \
                        "0.003786908, 0.003786302, 0.003784225, 0.003777897, 0.003703462, 0.003601582, 0.003525067, 0.003379278, 0.003285117, 0.003219794, 0.003115391, 0.003058153, 0.00302191, 0.002968457, 0.002940687, 0.002923098, 0.002895462, 0.002879552, 0.00286905" \
                    );
                }
                receiver_capacitance2_fall ("del_19x19_inv_1") {
                    values ( \
                        "0.002707256, 0.002711896, 0.002715434, 0.002718253, 0.002722838, 0.002722328, 0.002722688, 0.00272098, 0.002718305, 0.002715771, 0.00271068, 0.002707425, 0.002705239, 0.002701903, 0.002700169, 0.002699112, 0.002697616, 0.002696881, 0.00269644", \
                        "0.002755969, 0.002751556, 0.002748378, 0.002745958, 0.002741481, 0.002737848, 0.002733727, 0.002728228, 0.002723931, 0.002720476, 0.002714015, 0.002709961, 0.002707224, 0.002702997, 0.00270077, 0.0026994, 0.002697448, 0.002696485, 0.002695911", \
                        "0.002808513, 0.002795245, 0.002785575, 0.002778154, 0.002764771, 0.002756206, 0.002749929, 0.002737722, 0.002731124, 0.002726357, 0.002718093, 0.002713112, 0.002709779, 0.002704627, 0.0027019, 0.002700219, 0.002697815, 0.002696626, 0.002695916", \
                        "0.002863984, 0.002841542, 0.00282517, 0.002812664, 0.002790148, 0.002776331, 0.002766193, 0.002751668, 0.002739328, 0.002732991, 0.002722597, 0.00271657, 0.002712591, 0.00270648, 0.002703251, 0.002701256, 0.002698401, 0.002696988, 0.002696144", \
                        "0.002998263, 0.00295424, 0.002922094, 0.002897561, 0.002853556, 0.002826411, 0.002808051, 0.002778708, 0.002762646, 0.002750103, 0.002738791, 0.002725213, 0.002719566, 0.00271113, 0.002706736, 0.002704024, 0.002702971, 0.002698216, 0.002697066", \
                        "0.00313146, 0.00306769, 0.003020675, 0.002984605, 0.002919634, 0.00287947, 0.002852151, 0.002808929, 0.002784895, 0.00277017, 0.002746284, 0.002734534, 0.002727151, 0.002716227, 0.002710569, 0.002707092, 0.002702129, 0.002699673, 0.002698207", \
                        "0.003257127, 0.003177215, 0.003117146, 0.00307057, 0.002985895, 0.002933181, 0.002897172, 0.002840384, 0.002809287, 0.002789115, 0.002759724, 0.002744119, 0.002734862, 0.002723276, 0.002714478, 0.002710255, 0.002704232, 0.002701248, 0.002699464", \
                        "0.003508348, 0.00340655, 0.003322907, 0.003257165, 0.003134111, 0.003055269, 0.003000693, 0.002913441, 0.002865714, 0.002835519, 0.002791691, 0.002769283, 0.002753156, 0.00273366, 0.002723569, 0.002717581, 0.002709095, 0.002704904, 0.002702398", \
                        "0.003665838, 0.003592391, 0.003510165, 0.003430206, 0.003272144, 0.003171767, 0.003101006, 0.002985977, 0.002922228, 0.00288178, 0.002821614, 0.002791578, 0.002772479, 0.002745754, 0.002732777, 0.002724967, 0.002713979, 0.002708954, 0.002705357", \
                        "0.003736865, 0.003697584, 0.003643931, 0.003580164, 0.003405638, 0.003281446, 0.003196682, 0.003056855, 0.002978109, 0.002927754, 0.002853454, 0.002814921, 0.002791539, 0.002758219, 0.002742097, 0.002732436, 0.002718903, 0.002712281, 0.002708336", \
                        "0.003779375, 0.003773086, 0.003761157, 0.003741993, 0.003653192, 0.003528987, 0.003408177, 0.003211406, 0.003102405, 0.003031198, 0.002924443, 0.002869107, 0.002835399, 0.00278839, 0.002763634, 0.00274965, 0.002730188, 0.002720726, 0.002715109", \
                        "0.00378609, 0.003785257, 0.003783209, 0.003779054, 0.003750603, 0.003689447, 0.003600772, 0.00335858, 0.003219283, 0.003130237, 0.002994105, 0.002922815, 0.002879097, 0.002817152, 0.002785531, 0.002767743, 0.002741488, 0.002729159, 0.002721858", \
                        "0.003788364, 0.003788286, 0.003787987, 0.003787204, 0.003779451, 0.003755862, 0.003710256, 0.003511007, 0.00333199, 0.003224171, 0.003061659, 0.002975136, 0.002921814, 0.002845568, 0.00280763, 0.002785183, 0.002752772, 0.002737569, 0.002728578", \
                        "0.003790678, 0.003790752, 0.003790815, 0.00379086, 0.003790678, 0.003788884, 0.003782731, 0.003721732, 0.003591047, 0.003442528, 0.003208928, 0.003091607, 0.003017596, 0.002910033, 0.002856584, 0.002823833, 0.002779003, 0.002756852, 0.002743967", \
                        "0.003791607, 0.003791703, 0.003791793, 0.003791872, 0.003792062, 0.003792106, 0.003791584, 0.00377858, 0.00372777, 0.00363313, 0.003350798, 0.003201318, 0.003109355, 0.002973579, 0.002904461, 0.002863015, 0.002804682, 0.002776166, 0.002759331", \
                        "0.003791865, 0.003791971, 0.003792069, 0.003792165, 0.003792396, 0.00379259, 0.003792705, 0.003790512, 0.003774656, 0.003731323, 0.003502471, 0.003306626, 0.003196688, 0.003035115, 0.002951788, 0.002901448, 0.002830358, 0.002795666, 0.002774555", \
                        "0.003792003, 0.003792102, 0.003792197, 0.003792288, 0.003792518, 0.003792729, 0.003792922, 0.003793317, 0.003792827, 0.003788389, 0.003720085, 0.00356119, 0.003396086, 0.003169758, 0.003056989, 0.002987397, 0.002887623, 0.002838809, 0.002809703", \
                        "0.00379201, 0.003792097, 0.003792182, 0.003792263, 0.003792473, 0.003792669, 0.00379285, 0.00379329, 0.003793626, 0.003793526, 0.003779454, 0.003713564, 0.003592815, 0.003296442, 0.003156504, 0.003069653, 0.002943855, 0.002881103, 0.002843572", \
                        "0.003791992, 0.003792069, 0.003792144, 0.003792217, 0.003792406, 0.003792583, 0.003792752, 0.003793162, 0.003793517, 0.003793802, 0.003791658, 0.003770103, 0.003709352, 0.003432493, 0.00325094, 0.003148623, 0.002998702, 0.002922967, 0.002877588" \
                    );
                }
                receiver_capacitance2_rise ("del_19x19_inv_1") {
                    values ( \
                        "0.003729337, 0.003585728, 0.003477017, 0.003391581, 0.003233428, 0.003133385, 0.003064697, 0.002956514, 0.002898689, 0.00286301, 0.002812106, 0.002785849, 0.002771289, 0.002751355, 0.002741869, 0.002736327, 0.002728788, 0.002725216, 0.002723131", \
                        "0.004071301, 0.00391802, 0.00376323, 0.003635371, 0.00342019, 0.00328742, 0.003195533, 0.003049171, 0.002969881, 0.002920466, 0.002849512, 0.002814563, 0.002793488, 0.002763379, 0.002749683, 0.002741655, 0.002730703, 0.002725499, 0.002722457", \
                        "0.004159773, 0.004096242, 0.004010803, 0.003907151, 0.003619308, 0.003436148, 0.003321788, 0.003140358, 0.003041002, 0.002978573, 0.002888248, 0.002843364, 0.002816294, 0.002777566, 0.002759699, 0.002749199, 0.00273484, 0.002728006, 0.002724008", \
                        "0.004143241, 0.004118515, 0.004083233, 0.004034748, 0.003841015, 0.003614085, 0.00344999, 0.003229471, 0.00311115, 0.003036318, 0.002927265, 0.002872642, 0.002840077, 0.00279376, 0.002770531, 0.002757576, 0.002739836, 0.00273138, 0.00272643", \
                        "0.004062375, 0.004060038, 0.004055044, 0.004047521, 0.004009774, 0.003931736, 0.003808197, 0.003445145, 0.003268958, 0.003166764, 0.003016693, 0.002940428, 0.002894225, 0.002829609, 0.002798453, 0.002778249, 0.002754619, 0.002740561, 0.002733418", \
                        "0.003992839, 0.003998677, 0.004001495, 0.004002251, 0.003997197, 0.003980606, 0.00394469, 0.003721741, 0.003447739, 0.003295402, 0.003104463, 0.003007597, 0.002948615, 0.002865515, 0.00282508, 0.002801488, 0.002766311, 0.002750421, 0.002741098", \
                        "0.003936571, 0.003947849, 0.003955487, 0.003960615, 0.00396674, 0.003965957, 0.003958301, 0.003873094, 0.003671463, 0.00345181, 0.003190603, 0.003073765, 0.003002407, 0.002901153, 0.002851179, 0.002822499, 0.002780079, 0.002760511, 0.002749017", \
                        "0.003849467, 0.003865768, 0.003878641, 0.003888925, 0.003907506, 0.003917817, 0.00392393, 0.003925646, 0.003893822, 0.003803393, 0.003414737, 0.003223314, 0.003123882, 0.00298291, 0.002912756, 0.002870859, 0.002813306, 0.002784049, 0.002767597", \
                        "0.003789632, 0.003809286, 0.003824374, 0.003836586, 0.003860991, 0.003877562, 0.003889362, 0.003906551, 0.003909696, 0.003894923, 0.003693557, 0.003397035, 0.003243894, 0.003062878, 0.002973642, 0.002919992, 0.002845429, 0.002808503, 0.002787158", \
                        "0.003739762, 0.003765178, 0.003783918, 0.003798453, 0.003825783, 0.003844424, 0.003858375, 0.003881885, 0.00389437, 0.003898892, 0.00383589, 0.003619412, 0.003386768, 0.003141533, 0.003033353, 0.002968066, 0.002877222, 0.002832558, 0.00280667", \
                        "0.003637886, 0.003676078, 0.003704387, 0.003726232, 0.003765966, 0.003790961, 0.003808443, 0.003838234, 0.003856559, 0.003869129, 0.003883743, 0.003853994, 0.003745324, 0.003332415, 0.003166784, 0.003076149, 0.002949059, 0.002886811, 0.002849342", \
                        "0.003548621, 0.00359719, 0.003633715, 0.00366216, 0.003714347, 0.003747287, 0.003770023, 0.003806997, 0.003828513, 0.003843272, 0.003867383, 0.003876117, 0.003858646, 0.003597927, 0.003307378, 0.00318144, 0.003019316, 0.002939634, 0.002891828", \
                        "0.003469291, 0.00352603, 0.003569339, 0.003603438, 0.00366672, 0.003707056, 0.003735052, 0.003780279, 0.003805765, 0.003822727, 0.003850346, 0.003865876, 0.003871721, 0.003774995, 0.003502385, 0.003293197, 0.003088085, 0.002991701, 0.00293388", \
                        "0.003316942, 0.003385577, 0.003439932, 0.003483836, 0.003567736, 0.003622693, 0.003661438, 0.003724835, 0.00376052, 0.003783596, 0.003819001, 0.003838971, 0.003852374, 0.003865105, 0.00380605, 0.003642615, 0.003246733, 0.003109177, 0.003028966", \
                        "0.003198169, 0.003271628, 0.003331995, 0.003382045, 0.003480632, 0.003547111, 0.003594807, 0.003674141, 0.003719396, 0.003748739, 0.003793186, 0.003817127, 0.003832788, 0.00385747, 0.003861094, 0.003819052, 0.00346078, 0.003225817, 0.003121458", \
                        "0.003104124, 0.0031785, 0.003241325, 0.003294773, 0.003403285, 0.003478646, 0.003533692, 0.003626846, 0.003680778, 0.003716018, 0.00376947, 0.003797861, 0.003815926, 0.003844336, 0.003859168, 0.003858335, 0.003677814, 0.003367549, 0.003213745", \
                        "0.00297539, 0.003015747, 0.003079174, 0.003136307, 0.003255108, 0.003343036, 0.003409946, 0.003528014, 0.003598877, 0.003646074, 0.003718809, 0.00375752, 0.003781796, 0.003818012, 0.003837913, 0.003850943, 0.003848938, 0.003725468, 0.003500148", \
                        "0.002958212, 0.00296308, 0.002978595, 0.003013468, 0.003139495, 0.003232532, 0.003305955, 0.003440924, 0.003524999, 0.003582132, 0.003671735, 0.003720132, 0.003750534, 0.00379534, 0.003818939, 0.003834301, 0.003856845, 0.003841884, 0.003748335", \
                        "0.002956184, 0.002956779, 0.002958846, 0.002965298, 0.003039582, 0.003141447, 0.003217948, 0.003363707, 0.003457842, 0.003523142, 0.003627495, 0.003684692, 0.003720898, 0.00377427, 0.00380197, 0.003819498, 0.003846822, 0.003857494, 0.003836747" \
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
                        "0.06286134, 0.06849884, 0.07361242, 0.07831189, 0.089354, 0.0988529, 0.107323, 0.1267183, 0.1433232, 0.1582635, 0.1973118, 0.2416341, 0.2894173, 0.4272476, 0.5737212, 0.7221889, 1.118727, 1.515137, 1.911512", \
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
