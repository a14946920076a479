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
                        "0.007450957, 0.00820032, 0.008803498, 0.01029286, 0.01101941, 0.01173889, 0.01363945, 0.01552247, 0.01739696, 0.0192533, 0.02424225, 0.02922214, 0.03917138, 0.05244663, 0.06571807, 0.09225648, 0.1631144, 0.2339696", \
                        "0.008702423, 0.009701866, 0.01057666, 0.0125383, 0.01338543, 0.01414701, 0.01604759, 0.01793301, 0.01980938, 0.02168039, 0.02666202, 0.031614, 0.04156479, 0.05484131, 0.06811308, 0.09465267, 0.1655101, 0.2363669", \
                        "0.009547867, 0.01075864, 0.01181899, 0.01419119, 0.0152123, 0.01615801, 0.01841533, 0.020365, 0.02223916, 0.02410884, 0.02908928, 0.03406033, 0.04396456, 0.0572403, 0.07051204, 0.09705068, 0.1679096, 0.2387652", \
                        "0.01069602, 0.01231099, 0.0137284, 0.01689724, 0.01825737, 0.01951356, 0.02249703, 0.02510433, 0.02745282, 0.029606, 0.0347218, 0.03968355, 0.04960445, 0.06278605, 0.07605435, 0.102588, 0.1734424, 0.2442968", \
                        "0.01121977, 0.01317177, 0.01488645, 0.01872586, 0.02037262, 0.02189284, 0.02549444, 0.02863089, 0.03144814, 0.03402549, 0.04009688, 0.04534618, 0.0552453, 0.06847464, 0.081609, 0.1081352, 0.178981, 0.2498317", \
                        "0.01119612, 0.01379207, 0.01607559, 0.02119741, 0.02339629, 0.02542322, 0.03022297, 0.03438867, 0.03811464, 0.04151446, 0.04948572, 0.05635942, 0.06809288, 0.0815174, 0.09471855, 0.1209641, 0.1917749, 0.2626101", \
                        "0.01018676, 0.01333004, 0.01609435, 0.02229189, 0.02495356, 0.02740783, 0.0332148, 0.03825151, 0.04274751, 0.04680746, 0.05642676, 0.06465968, 0.0786679, 0.09427649, 0.1078033, 0.1341818, 0.2046029, 0.275411", \
                        "0.005848321, 0.01006984, 0.01377262, 0.02206306, 0.025617, 0.02889681, 0.03664463, 0.04335787, 0.04934614, 0.05479524, 0.06749373, 0.07836138, 0.09676809, 0.1171537, 0.134634, 0.1643123, 0.2347867, 0.3050047", \
                        "-0.0001166522, 0.005026931, 0.00953728, 0.01961617, 0.02393393, 0.02790963, 0.03730601, 0.04543827, 0.05268434, 0.05927271, 0.07461142, 0.08770848, 0.1098315, 0.1342585, 0.1551457, 0.1905027, 0.2649404, 0.3353934", \
                        "-0.008199082, -0.002110223, 0.003226463, 0.01513987, 0.0202366, 0.02492961, 0.03600837, 0.04558582, 0.05411557, 0.06186486, 0.0798883, 0.09525907, 0.1211594, 0.1496929, 0.1740222, 0.2151246, 0.2995749, 0.3701172", \
                        "-0.0171451, -0.0102084, -0.004126411, 0.009449435, 0.01525761, 0.02060114, 0.03320804, 0.04409643, 0.05378947, 0.06259051, 0.0830384, 0.1004566, 0.1297859, 0.162018, 0.1894652, 0.2357441, 0.3305707, 0.4049757", \
                        "-0.03673741, -0.02830463, -0.02090588, -0.004369827, 0.002700934, 0.009209267, 0.02455725, 0.03779977, 0.04958395, 0.0602645, 0.08504802, 0.1061397, 0.1415639, 0.1804191, 0.2134284, 0.2689232, 0.382145, 0.4702833", \
                        "-0.06113574, -0.05122645, -0.04251628, -0.02300531, -0.01465075, -0.006952869, 0.01117817, 0.02683111, 0.04073857, 0.05335121, 0.08258312, 0.107422, 0.149067, 0.1946617, 0.2333223, 0.2981923, 0.4300734, 0.5324053", \
                        "-0.0867968, -0.07559711, -0.06573042, -0.04357504, -0.03407885, -0.02532367, -0.004676314, 0.01314536, 0.02898421, 0.04335132, 0.07661695, 0.1048397, 0.15214, 0.2038424, 0.247632, 0.3209673, 0.4696717, 0.5847856", \
                        "-0.1133348, -0.1009878, -0.09007993, -0.06553353, -0.05499342, -0.04527822, -0.02232397, -0.002509002, 0.01510919, 0.03109189, 0.06806892, 0.09946559, 0.1519773, 0.2093306, 0.2578218, 0.3390023, 0.5032084, 0.6300392", \
                        "-0.1405268, -0.1271309, -0.115281, -0.08855072, -0.07704605, -0.06643886, -0.04135806, -0.01967555, -0.0004054311, 0.01708692, 0.0575485, 0.09187847, 0.1493182, 0.2119452, 0.2648705, 0.3533414, 0.5320647, 0.6698557" \
                    );
                }
                cell_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.02293453, 0.02654035, 0.03008396, 0.03931372, 0.0438339, 0.0483067, 0.06006513, 0.07162795, 0.08305563, 0.09438756, 0.1243489, 0.1540558, 0.2131086, 0.2916199, 0.3699679, 0.5264622, 0.9439446, 1.361267", \
                        "0.02551445, 0.02898244, 0.03240672, 0.04139706, 0.04584082, 0.05025501, 0.0619312, 0.07347287, 0.0849149, 0.09627908, 0.126354, 0.1561732, 0.2154043, 0.294074, 0.3725258, 0.5291462, 0.9467708, 1.364154", \
                        "0.02837195, 0.03175533, 0.03510829, 0.04393473, 0.04832174, 0.05268552, 0.06426412, 0.07575012, 0.08716307, 0.0985163, 0.1286112, 0.1584771, 0.2178122, 0.2965934, 0.3751264, 0.5318521, 0.9496073, 1.367044", \
                        "0.0353216, 0.03857621, 0.04182597, 0.05046233, 0.05476192, 0.05905025, 0.07040994, 0.0817744, 0.09309787, 0.104391, 0.1344071, 0.1642725, 0.2236849, 0.3026048, 0.3812599, 0.5381645, 0.9561677, 1.373719", \
                        "0.04208231, 0.04564413, 0.04881697, 0.05730909, 0.06155405, 0.06579175, 0.07708632, 0.08835047, 0.09952789, 0.1107708, 0.1406806, 0.170486, 0.2298793, 0.3088369, 0.3875504, 0.5445705, 0.9627618, 1.380411", \
                        "0.05449327, 0.05934685, 0.06367555, 0.07355846, 0.0777119, 0.08187116, 0.09299735, 0.1040396, 0.1151849, 0.1263165, 0.1559906, 0.185638, 0.2448487, 0.3237547, 0.4024842, 0.5596087, 0.9780769, 1.395899", \
                        "0.06512518, 0.07095336, 0.07613343, 0.08793643, 0.09308454, 0.09787707, 0.1092571, 0.1201995, 0.1312551, 0.1424617, 0.1718685, 0.2014026, 0.2604234, 0.3391428, 0.417827, 0.5749381, 0.9935261, 1.411463", \
                        "0.08594786, 0.09366431, 0.1005185, 0.1160737, 0.1228223, 0.129083, 0.1439262, 0.1570487, 0.1689009, 0.1798583, 0.2091541, 0.2385027, 0.2972474, 0.3757214, 0.4541344, 0.6109544, 1.02953, 1.447583", \
                        "0.1039728, 0.1132121, 0.1214438, 0.1401511, 0.1482667, 0.1557937, 0.1737164, 0.1892716, 0.2033809, 0.2163134, 0.2468638, 0.2760826, 0.334622, 0.4128698, 0.4911705, 0.6477587, 1.065908, 1.483966", \
                        "0.1229322, 0.1335947, 0.1431417, 0.1649393, 0.1744238, 0.1832134, 0.2041572, 0.2224574, 0.2387592, 0.2537808, 0.2890933, 0.3196602, 0.377997, 0.4560554, 0.5341941, 0.6905717, 1.108176, 1.52614", \
                        "0.1407487, 0.1525786, 0.1632244, 0.1876643, 0.1983364, 0.2082455, 0.2318803, 0.2525235, 0.2709261, 0.2878577, 0.3275742, 0.3618326, 0.4215632, 0.4994408, 0.5774501, 0.7336477, 1.150995, 1.56849", \
                        "0.1743758, 0.1880516, 0.2004519, 0.2292245, 0.2418866, 0.2536835, 0.2819446, 0.3065653, 0.328783, 0.3491335, 0.3967192, 0.4376298, 0.5072531, 0.5865815, 0.6643712, 0.8202075, 1.237069, 1.654114", \
                        "0.2111975, 0.2265231, 0.2404966, 0.2731803, 0.2876886, 0.3012504, 0.3339078, 0.3626635, 0.3883853, 0.4121281, 0.4676501, 0.5153787, 0.5963553, 0.6862323, 0.7649599, 0.9203992, 1.336681, 1.753448", \
                        "0.2467826, 0.2634551, 0.2786954, 0.314576, 0.3305931, 0.3456107, 0.3819606, 0.4141276, 0.4430276, 0.4696812, 0.5322766, 0.5861426, 0.6773467, 0.7783755, 0.86497, 1.020975, 1.436639, 1.853114", \
                        "0.2815322, 0.2993589, 0.3156876, 0.3542876, 0.3715714, 0.3878446, 0.4273554, 0.462503, 0.4943706, 0.5234293, 0.5923701, 0.6517813, 0.7524307, 0.8637422, 0.9589232, 1.121734, 1.536836, 1.952956", \
                        "0.3156872, 0.3345214, 0.3518119, 0.3927801, 0.4111918, 0.428555, 0.4708405, 0.5086004, 0.5429432, 0.5743559, 0.6490459, 0.713534, 0.8229283, 0.9438762, 1.047162, 1.2221, 1.637181, 2.052955" \
                    );
                }
                fall_transition ("del_16x18_inv_1") {
                    values ( \
                        "0.003253924, 0.003738101, 0.00427679, 0.005853439, 0.006686159, 0.007540198, 0.009955331, 0.01237969, 0.01480557, 0.01724242, 0.0237104, 0.03017965, 0.04312008, 0.06039928, 0.07767881, 0.1122371, 0.2045173, 0.2967981", \
                        "0.004409202, 0.005075611, 0.005683173, 0.006972857, 0.007666686, 0.008396378, 0.01046294, 0.01264821, 0.01491895, 0.01724627, 0.023709, 0.03019583, 0.04313846, 0.06041456, 0.07768941, 0.1122489, 0.2045276, 0.2968083", \
                        "0.005363308, 0.00612569, 0.006820992, 0.008450473, 0.009150512, 0.009760964, 0.01156931, 0.01353889, 0.01561793, 0.01777613, 0.02382835, 0.03018634, 0.04315739, 0.06042087, 0.07770611, 0.1122564, 0.2045389, 0.2968187", \
                        "0.00740456, 0.008356347, 0.009216245, 0.01122152, 0.01211219, 0.01295089, 0.01498658, 0.01675644, 0.01844885, 0.02026638, 0.02553325, 0.03121614, 0.04332796, 0.06047919, 0.07775043, 0.1122965, 0.2045665, 0.296839", \
                        "0.009267702, 0.01038698, 0.01139, 0.01371146, 0.01473873, 0.01570403, 0.01804557, 0.02013481, 0.02204315, 0.02378663, 0.0283733, 0.0334771, 0.04464361, 0.06075263, 0.07779404, 0.1123401, 0.2046, 0.2968736", \
                        "0.01312789, 0.0145847, 0.01587532, 0.01882358, 0.02011718, 0.02132698, 0.0242504, 0.02684862, 0.0292134, 0.03140652, 0.03663669, 0.04119962, 0.05049006, 0.06457999, 0.07984618, 0.112734, 0.2046888, 0.2969301", \
                        "0.01662003, 0.01836405, 0.01990185, 0.02339175, 0.02491313, 0.02633012, 0.02973794, 0.03276505, 0.03551383, 0.03808123, 0.04410434, 0.04941859, 0.0586136, 0.07097339, 0.08478456, 0.1151056, 0.2047718, 0.2970007", \
                        "0.02391736, 0.0262168, 0.02823071, 0.03275897, 0.03472215, 0.03654162, 0.04090329, 0.04474348, 0.04821901, 0.05143053, 0.05904204, 0.06571396, 0.07724061, 0.09033741, 0.1019559, 0.1275486, 0.2079909, 0.2972804", \
                        "0.03059818, 0.03336418, 0.03577583, 0.04118852, 0.04351859, 0.04567961, 0.05083149, 0.05535629, 0.0594508, 0.06321518, 0.07212614, 0.0799256, 0.09335791, 0.1085765, 0.1218365, 0.1453313, 0.2178292, 0.300942", \
                        "0.03781867, 0.04105832, 0.04388803, 0.05018962, 0.05289814, 0.05540309, 0.06136345, 0.06658079, 0.07128885, 0.07561644, 0.08583001, 0.0947389, 0.1101038, 0.1274442, 0.1425562, 0.1686221, 0.234206, 0.3112444", \
                        "0.04467435, 0.04835137, 0.0515547, 0.05867526, 0.06171952, 0.06453657, 0.07122429, 0.0770681, 0.08232657, 0.08715449, 0.09854474, 0.1084657, 0.1255063, 0.144768, 0.1614948, 0.1903134, 0.2542216, 0.3257812", \
                        "0.05762045, 0.06207706, 0.06595615, 0.07455215, 0.07822254, 0.08160186, 0.08959101, 0.09654201, 0.1027738, 0.1084977, 0.1219633, 0.1336385, 0.1536974, 0.1762538, 0.195821, 0.2294636, 0.3005646, 0.3633035", \
                        "0.07166047, 0.07690578, 0.081484, 0.09161342, 0.09592377, 0.09987503, 0.1092295, 0.1173184, 0.1245525, 0.1311828, 0.1467056, 0.1601587, 0.1832299, 0.2091227, 0.231554, 0.2700216, 0.3509971, 0.4160417", \
                        "0.08503692, 0.0909828, 0.09619443, 0.1077201, 0.1126347, 0.1171311, 0.1277215, 0.1368596, 0.1450239, 0.1524449, 0.1698811, 0.1849385, 0.2106675, 0.2395026, 0.2644514, 0.3072066, 0.3970296, 0.4687994", \
                        "0.09793588, 0.104517, 0.1102917, 0.1231189, 0.1285844, 0.1336036, 0.1453594, 0.1554916, 0.1645057, 0.1727074, 0.1918906, 0.2083841, 0.2365819, 0.2681191, 0.2953894, 0.3420375, 0.4399215, 0.5179908", \
                        "0.1104703, 0.1176208, 0.1239296, 0.137974, 0.143949, 0.149448, 0.1623202, 0.1733819, 0.1832225, 0.1921396, 0.2129559, 0.2308614, 0.2613114, 0.2953692, 0.3247416, 0.3750889, 0.4803742, 0.5641838" \
                    );
                }
                receiver_capacitance1_fall ("del_16x18_inv_1") {
                    values ( \
                        "0.002781678, 0.00278527, 0.002792778, 0.002810106, 0.002817635, 0.002824542, 0.002840388, 0.00285315, 0.002863536, 0.002872091, 0.002888785, 0.002899887, 0.002913592, 0.002923676, 0.002929615, 0.002936281, 0.002943338, 0.002946084", \
                        "0.002847728, 0.002851413, 0.002854409, 0.002858613, 0.002872312, 0.002866435, 0.002875148, 0.002882481, 0.00288876, 0.002894186, 0.002905533, 0.002913694, 0.002924501, 0.002932996, 0.00293822, 0.002944285, 0.002959847, 0.002953587", \
                        "0.002880224, 0.002882804, 0.002884932, 0.002883816, 0.002886622, 0.002889162, 0.002894994, 0.002899878, 0.002904108, 0.002907835, 0.002915944, 0.0029221, 0.002930728, 0.002937911, 0.002942508, 0.002948018, 0.002954271, 0.002956826", \
                        "0.002916971, 0.002918012, 0.002919223, 0.002921477, 0.002922245, 0.002926553, 0.002918938, 0.002921627, 0.002923921, 0.002925935, 0.002930402, 0.002933979, 0.002939422, 0.00294443, 0.002947893, 0.002952328, 0.002957753, 0.002960093", \
                        "0.00293425, 0.002935139, 0.002935894, 0.002939295, 0.002937864, 0.002938251, 0.002938786, 0.002938875, 0.002934445, 0.002935789, 0.002938741, 0.002941109, 0.002944823, 0.002948453, 0.002951114, 0.002954718, 0.002959439, 0.002961581", \
                        "0.002953979, 0.002954243, 0.002954528, 0.002955092, 0.00295744, 0.002957422, 0.002955612, 0.00295109, 0.002951333, 0.002951415, 0.002951372, 0.002950855, 0.002952181, 0.00295416, 0.002958538, 0.002958043, 0.002961516, 0.00296327", \
                        "0.002963621, 0.002963615, 0.002963632, 0.002963751, 0.0029638, 0.002963823, 0.002963798, 0.002960214, 0.002960206, 0.002965657, 0.002959969, 0.002959553, 0.002958284, 0.002957576, 0.002958579, 0.002960152, 0.002962753, 0.002964195", \
                        "0.002974278, 0.002974069, 0.002973892, 0.002973531, 0.00297339, 0.002973268, 0.002970629, 0.002970428, 0.00297025, 0.002970078, 0.002969635, 0.002969168, 0.002968214, 0.002966774, 0.002965259, 0.00296315, 0.002964561, 0.00296549", \
                        "0.002979364, 0.0029791, 0.002978871, 0.002978375, 0.002978169, 0.002977985, 0.002977573, 0.002975487, 0.002975225, 0.00297499, 0.002974438, 0.002973943, 0.002973021, 0.00297375, 0.002970619, 0.002968142, 0.002965735, 0.002966338", \
                        "0.002982738, 0.002982463, 0.002982219, 0.002981673, 0.002981443, 0.002981234, 0.002980755, 0.00298036, 0.002978656, 0.002978387, 0.002977771, 0.002977249, 0.002976344, 0.002975266, 0.002974237, 0.002972237, 0.002966886, 0.002967059", \
                        "0.002984874, 0.002984895, 0.002984364, 0.002983813, 0.002983576, 0.002983361, 0.002982859, 0.00298244, 0.002981468, 0.002980629, 0.002979984, 0.002979446, 0.002978543, 0.002977521, 0.002976591, 0.002974834, 0.002970372, 0.002967619", \
                        "0.002987845, 0.00298758, 0.002987339, 0.002986775, 0.002986527, 0.002986297, 0.002985749, 0.002984246, 0.002983888, 0.002983562, 0.002982827, 0.002982257, 0.002981364, 0.002980396, 0.002979566, 0.002978098, 0.002974609, 0.002971293", \
                        "0.002989954, 0.002989717, 0.002989495, 0.002988966, 0.002988729, 0.002988508, 0.002987977, 0.002987514, 0.002986216, 0.002985903, 0.002985163, 0.002984557, 0.002983567, 0.002982486, 0.002981692, 0.002980347, 0.002977434, 0.002974798", \
                        "0.002991503, 0.002991066, 0.002990866, 0.002990384, 0.002990165, 0.002989958, 0.002989458, 0.002989016, 0.002987767, 0.002987462, 0.002986757, 0.002986159, 0.002985164, 0.002984153, 0.002983308, 0.002981952, 0.002979257, 0.002982007", \
                        "0.002992188, 0.002991997, 0.002991816, 0.002991375, 0.002991173, 0.002990982, 0.002990513, 0.0029902, 0.002989718, 0.002988585, 0.002987904, 0.002987318, 0.002986358, 0.002985356, 0.00298452, 0.002983221, 0.002980616, 0.002981925", \
                        "0.002992851, 0.002992678, 0.002992513, 0.002992108, 0.002992194, 0.002991744, 0.002991305, 0.002990911, 0.002990553, 0.002989434, 0.002988782, 0.00298822, 0.002987287, 0.002986297, 0.002987806, 0.002984208, 0.002981748, 0.002982784" \
                    );
                }
                receiver_capacitance1_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.002334266, 0.002399292, 0.002450961, 0.002544816, 0.002576248, 0.002601121, 0.002646984, 0.00267536, 0.002694219, 0.002703747, 0.002727472, 0.002740824, 0.002755238, 0.002764648, 0.002769788, 0.002775244, 0.002780691, 0.002782726", \
                        "0.002451235, 0.002489642, 0.002523268, 0.00259076, 0.0026151, 0.002634995, 0.002673171, 0.002697805, 0.002717477, 0.002726804, 0.002746341, 0.002753224, 0.002766484, 0.002775211, 0.002779999, 0.002785097, 0.002797634, 0.002792112", \
                        "0.002541412, 0.002562091, 0.00258265, 0.002629064, 0.002647244, 0.002662613, 0.002693289, 0.002713918, 0.002728469, 0.002739118, 0.00275683, 0.002770237, 0.002772366, 0.002780372, 0.002784794, 0.002789526, 0.002794288, 0.002796077", \
                        "0.002691216, 0.002687507, 0.002688815, 0.002701074, 0.002709174, 0.002715227, 0.002731203, 0.002743455, 0.002752798, 0.002760015, 0.002772813, 0.002780304, 0.002788077, 0.002787113, 0.002790699, 0.002794596, 0.002798579, 0.002800091", \
                        "0.002793918, 0.002776711, 0.002766804, 0.002757967, 0.002757905, 0.002757938, 0.002762648, 0.002767965, 0.00277277, 0.002776902, 0.002784976, 0.002790136, 0.002795914, 0.002799212, 0.002794481, 0.002797564, 0.002800785, 0.002802026", \
                        "0.002927715, 0.002900762, 0.002881377, 0.002848222, 0.002837498, 0.002829911, 0.002818645, 0.002813109, 0.002810291, 0.002808834, 0.002807791, 0.002808072, 0.002809089, 0.002809892, 0.002810073, 0.002802457, 0.002803959, 0.002804586", \
                        "0.003015946, 0.002976653, 0.002950803, 0.002909781, 0.002896418, 0.002885493, 0.002864597, 0.002851597, 0.00284296, 0.002835609, 0.002827621, 0.002823324, 0.002819838, 0.002818016, 0.002816981, 0.002815324, 0.002806537, 0.002806507", \
                        "0.003181835, 0.003115174, 0.003070486, 0.003001217, 0.002980258, 0.002964101, 0.002934472, 0.002915248, 0.002901271, 0.002890466, 0.002870844, 0.00285897, 0.002845734, 0.002836883, 0.002832158, 0.002826951, 0.002820402, 0.002810304", \
                        "0.003317026, 0.003231053, 0.003171625, 0.003077011, 0.003047887, 0.003025361, 0.002984306, 0.002958466, 0.002940484, 0.002927026, 0.002902687, 0.002886994, 0.002867684, 0.002855122, 0.002845772, 0.002837006, 0.002827236, 0.002822491", \
                        "0.003445238, 0.003345161, 0.003273343, 0.003155131, 0.00311789, 0.003088836, 0.003035407, 0.003001631, 0.002978256, 0.00296103, 0.002930948, 0.002912253, 0.00288902, 0.002870868, 0.002859966, 0.002847547, 0.00283395, 0.002827966", \
                        "0.003550214, 0.003442634, 0.003362483, 0.003225904, 0.003181823, 0.00314712, 0.003082636, 0.003041482, 0.003012881, 0.002991798, 0.002955328, 0.002933283, 0.002906602, 0.002885838, 0.002872758, 0.002857296, 0.00284006, 0.002832741", \
                        "0.00371043, 0.003598877, 0.003510661, 0.003350018, 0.003295551, 0.003251849, 0.003168863, 0.003114778, 0.003076726, 0.003048471, 0.002999421, 0.002970078, 0.002935928, 0.002910637, 0.002894631, 0.002874799, 0.002851231, 0.002841236", \
                        "0.003813586, 0.003736139, 0.003643156, 0.003469755, 0.003407717, 0.003356832, 0.003257649, 0.003191355, 0.003144, 0.003108879, 0.003046195, 0.003008681, 0.002965306, 0.002934272, 0.002915395, 0.002892118, 0.00286298, 0.002850105", \
                        "0.003833601, 0.0038149, 0.003752996, 0.003569544, 0.003503402, 0.00344798, 0.003337153, 0.00326114, 0.003205984, 0.003164186, 0.003090052, 0.003044959, 0.002992598, 0.002955669, 0.002933403, 0.002907039, 0.002873718, 0.002858344", \
                        "0.00383699, 0.003833524, 0.003815799, 0.00365378, 0.003585499, 0.003527525, 0.003408679, 0.003325097, 0.003263468, 0.003216261, 0.003131565, 0.003079495, 0.003018614, 0.002975354, 0.002949951, 0.002920306, 0.002883541, 0.002866083", \
                        "0.003838074, 0.003837301, 0.003833227, 0.00373161, 0.003656892, 0.00359725, 0.003473234, 0.003383882, 0.00331696, 0.003265135, 0.003171046, 0.003112566, 0.003043656, 0.002994467, 0.002965656, 0.002932512, 0.002892548, 0.002873358" \
                    );
                }
                receiver_capacitance2_fall ("del_16x18_inv_1") {
                    values ( \
                        "0.002709312, 0.002718515, 0.002724123, 0.002731702, 0.002733228, 0.002733944, 0.002733761, 0.002732321, 0.002730568, 0.002728832, 0.002724897, 0.002721989, 0.002718196, 0.002715307, 0.00271358, 0.002711622, 0.002709524, 0.002708697", \
                        "0.002785127, 0.002774604, 0.002767972, 0.002758503, 0.002755294, 0.002752354, 0.002746764, 0.002742574, 0.002739193, 0.002736371, 0.00273067, 0.00272669, 0.002721541, 0.002717577, 0.002715174, 0.002712412, 0.002709636, 0.00270822", \
                        "0.002868601, 0.002839087, 0.00282002, 0.002792636, 0.002783814, 0.00277697, 0.002764569, 0.002756493, 0.002750671, 0.002746191, 0.002737887, 0.002732469, 0.002725699, 0.002720571, 0.002717471, 0.002713898, 0.002710005, 0.002708454", \
                        "0.00307465, 0.003000315, 0.002951927, 0.002879046, 0.002857542, 0.002841212, 0.002813188, 0.002794844, 0.002782296, 0.002773121, 0.002757293, 0.002747758, 0.002736538, 0.002728392, 0.002723562, 0.00271806, 0.002712116, 0.002709753", \
                        "0.003272574, 0.003160717, 0.003085873, 0.002971144, 0.002936921, 0.002910803, 0.002864131, 0.002835532, 0.002817223, 0.002802918, 0.002778678, 0.002764488, 0.002748313, 0.002736946, 0.002730316, 0.002722822, 0.002714722, 0.002711498", \
                        "0.003631223, 0.003489047, 0.003369461, 0.003177441, 0.003117589, 0.003071223, 0.002987001, 0.002935691, 0.002900017, 0.002874128, 0.002830449, 0.002805361, 0.002776886, 0.002757401, 0.002746367, 0.002734034, 0.002720998, 0.002715841", \
                        "0.00378068, 0.003710461, 0.003613413, 0.003365846, 0.00328541, 0.003222803, 0.003106611, 0.003033631, 0.002982901, 0.002944624, 0.002882945, 0.002846464, 0.002806029, 0.002778493, 0.002762746, 0.002745479, 0.002727384, 0.002720287", \
                        "0.003834421, 0.003829229, 0.003815604, 0.003715476, 0.003635533, 0.003549148, 0.003360057, 0.003245589, 0.003165671, 0.003106119, 0.003002944, 0.002941994, 0.002873332, 0.002826723, 0.002800596, 0.002772264, 0.002742236, 0.002730602", \
                        "0.003839386, 0.003839145, 0.003837976, 0.003818969, 0.003793518, 0.003754945, 0.003604362, 0.003446309, 0.00333391, 0.003255301, 0.003118059, 0.003035183, 0.002940438, 0.002875246, 0.00283844, 0.002798512, 0.002757195, 0.002740984", \
                        "0.003841428, 0.003841517, 0.003841538, 0.00383943, 0.003834746, 0.003825201, 0.003765532, 0.003658242, 0.003532069, 0.003421671, 0.003242969, 0.003138163, 0.003016021, 0.002930663, 0.002882041, 0.002828823, 0.00277442, 0.002752951", \
                        "0.00384252, 0.003842644, 0.003842751, 0.003842739, 0.003842066, 0.003840142, 0.003821596, 0.003771827, 0.003689348, 0.00358951, 0.003362681, 0.003235912, 0.003089299, 0.002985134, 0.002925219, 0.002859199, 0.00279101, 0.002764925", \
                        "0.003843236, 0.003843393, 0.003843534, 0.003843863, 0.00384399, 0.00384405, 0.003842921, 0.003835902, 0.003815972, 0.00377859, 0.003607671, 0.003427456, 0.003228138, 0.003090487, 0.003009674, 0.002919332, 0.002824516, 0.002788139", \
                        "0.003843392, 0.00384354, 0.003843682, 0.003844025, 0.003844178, 0.00384432, 0.003844597, 0.003844251, 0.003841753, 0.003834053, 0.003769531, 0.003641277, 0.003380783, 0.003205301, 0.003103242, 0.00298712, 0.002863065, 0.002814789", \
                        "0.003843432, 0.003843571, 0.003843701, 0.003844024, 0.003844172, 0.003844312, 0.003844649, 0.003844898, 0.003844937, 0.003843749, 0.003824672, 0.003763661, 0.003543148, 0.003313907, 0.003192357, 0.003052936, 0.002901275, 0.002841467", \
                        "0.003843468, 0.003843593, 0.003843712, 0.003844013, 0.003844152, 0.003844284, 0.00384461, 0.003844898, 0.003845118, 0.003845249, 0.003840404, 0.003815909, 0.003674614, 0.003426322, 0.003277562, 0.003116705, 0.002938981, 0.002868055", \
                        "0.003843456, 0.00384357, 0.003843679, 0.003843958, 0.003844088, 0.003844212, 0.003844521, 0.0038448, 0.00384505, 0.003845375, 0.003844492, 0.003835579, 0.003756626, 0.003543071, 0.003362068, 0.003178384, 0.002976029, 0.002894352" \
                    );
                }
                receiver_capacitance2_rise ("del_16x18_inv_1") {
                    values ( \
                        "0.003836662, 0.00362234, 0.003477071, 0.003248341, 0.003178945, 0.00312582, 0.003030911, 0.002973268, 0.002934819, 0.002907815, 0.002862541, 0.002837099, 0.002809572, 0.002791514, 0.002781608, 0.002771046, 0.00276044, 0.002756456", \
                        "0.004251887, 0.004101795, 0.003912143, 0.003527048, 0.003422288, 0.003342298, 0.003197641, 0.003108259, 0.003047791, 0.003004275, 0.002931877, 0.002891149, 0.002845962, 0.002815995, 0.002799441, 0.002781688, 0.002763941, 0.002756994", \
                        "0.004244396, 0.00420729, 0.004147571, 0.003861233, 0.003694502, 0.003561352, 0.003358384, 0.003240153, 0.003159619, 0.003101216, 0.003003018, 0.002946681, 0.002885132, 0.002843537, 0.002820437, 0.002795576, 0.002770367, 0.002760833", \
                        "0.004119477, 0.004122851, 0.004120836, 0.004095555, 0.004066341, 0.004020173, 0.003813495, 0.003572219, 0.003413483, 0.003318266, 0.003164643, 0.003075474, 0.002975858, 0.002909223, 0.002871428, 0.002830484, 0.002788682, 0.002772799", \
                        "0.004025225, 0.004042303, 0.004052056, 0.004060685, 0.004059599, 0.004055089, 0.004015175, 0.003913178, 0.003754869, 0.003585042, 0.003322573, 0.003201145, 0.003066161, 0.002974053, 0.002922938, 0.00286632, 0.002808184, 0.002786009", \
                        "0.003899772, 0.003926633, 0.003945925, 0.003978871, 0.003989501, 0.003996997, 0.004007767, 0.004010655, 0.004003242, 0.003978603, 0.003797458, 0.003535422, 0.003268676, 0.003122078, 0.003039093, 0.002948742, 0.002853965, 0.002817518", \
                        "0.003815122, 0.003854345, 0.00388013, 0.003920986, 0.003934283, 0.003945145, 0.003965866, 0.003978674, 0.003986812, 0.003991392, 0.003971962, 0.003873626, 0.003516447, 0.003266342, 0.003153012, 0.003028898, 0.002899497, 0.002849151", \
                        "0.003652795, 0.003719396, 0.003764036, 0.003833189, 0.003854096, 0.003870207, 0.003899719, 0.003918837, 0.003932716, 0.003943422, 0.003962641, 0.003971829, 0.003937076, 0.003707873, 0.003433468, 0.003208272, 0.003001587, 0.002921372", \
                        "0.003519164, 0.003605087, 0.003664475, 0.003758987, 0.003788067, 0.003810551, 0.003851511, 0.003877265, 0.003895164, 0.003908547, 0.003932701, 0.003948187, 0.003964255, 0.003932103, 0.003788714, 0.003403218, 0.003101379, 0.002991054", \
                        "0.003391918, 0.003491951, 0.003563731, 0.003681852, 0.003719056, 0.003748077, 0.003801419, 0.003835119, 0.003858425, 0.003875587, 0.00390551, 0.003924065, 0.003947058, 0.003960185, 0.003937682, 0.003707014, 0.003213839, 0.003070759", \
                        "0.003287537, 0.003395075, 0.003475192, 0.003611693, 0.003655733, 0.003690406, 0.00375481, 0.003795897, 0.003824437, 0.003845462, 0.003881794, 0.003903713, 0.003930173, 0.003950272, 0.003957427, 0.003882503, 0.003330802, 0.003148926", \
                        "0.003128018, 0.003239762, 0.003327716, 0.003488287, 0.003542724, 0.003586399, 0.003669319, 0.00372334, 0.003761341, 0.003789546, 0.003838479, 0.003867718, 0.003901688, 0.003926768, 0.003942457, 0.003954021, 0.003658065, 0.003306066", \
                        "0.003025277, 0.003102688, 0.003195642, 0.003368978, 0.003430989, 0.00348185, 0.003580973, 0.003647213, 0.003694519, 0.003729996, 0.003792179, 0.003829603, 0.003872823, 0.003903679, 0.0039224, 0.003945015, 0.003889007, 0.003555935", \
                        "0.003005518, 0.003024186, 0.003086063, 0.003269455, 0.003335571, 0.003390968, 0.003501741, 0.003577703, 0.003632817, 0.003674574, 0.003748618, 0.003793628, 0.00384585, 0.00388285, 0.003904749, 0.003930858, 0.003945763, 0.003788486", \
                        "0.003002334, 0.003005769, 0.003023468, 0.00318543, 0.003253687, 0.003311637, 0.003430432, 0.003513967, 0.003575556, 0.003622725, 0.003707336, 0.003759334, 0.003820088, 0.003863204, 0.00388848, 0.003917907, 0.003950722, 0.003900651", \
                        "0.00300137, 0.003002115, 0.003006165, 0.003107725, 0.003182418, 0.00324204, 0.003366008, 0.003455319, 0.0035222, 0.003573992, 0.003667999, 0.003726411, 0.003795202, 0.003844259, 0.003872954, 0.003905896, 0.003944787, 0.003940135" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_16x18_inv_1") {
                    values ( \
                        "0.01573424, 0.02012991, 0.02451353, 0.03621251, 0.04205992, 0.04790842, 0.06352653, 0.07914354, 0.09476023, 0.1103761, 0.1520752, 0.1937734, 0.2771694, 0.3885166, 0.4998635, 0.7225558, 1.317216, 1.91188", \
                        "0.01573222, 0.02012356, 0.02451235, 0.03623637, 0.04208034, 0.04793068, 0.06354759, 0.07916422, 0.09477721, 0.1103944, 0.1520938, 0.1937911, 0.2771872, 0.3885335, 0.4998807, 0.7225728, 1.317233, 1.911896", \
                        "0.01573329, 0.02012356, 0.02450879, 0.03625298, 0.04210112, 0.04794888, 0.06356866, 0.07918474, 0.09479765, 0.1104144, 0.1521117, 0.1938076, 0.2772051, 0.3885504, 0.4998982, 0.7225901, 1.31725, 1.911913", \
                        "0.0168631, 0.020643, 0.02462508, 0.03622193, 0.04208048, 0.04794183, 0.06360972, 0.07924014, 0.09485011, 0.1104533, 0.1521536, 0.1938536, 0.2772472, 0.3885914, 0.4999394, 0.7226301, 1.31729, 1.911953", \
                        "0.01954364, 0.02285068, 0.02642607, 0.03677314, 0.04225051, 0.04793486, 0.06357059, 0.07921341, 0.09488948, 0.1105208, 0.1522089, 0.1939026, 0.2772924, 0.3886365, 0.4999813, 0.7226719, 1.31733, 1.911992", \
                        "0.02653088, 0.03012106, 0.03284993, 0.04143818, 0.04616066, 0.05110523, 0.06500377, 0.07979219, 0.09494731, 0.1105289, 0.1522755, 0.1940078, 0.2774053, 0.38874, 0.5000677, 0.7227704, 1.317424, 1.912085", \
                        "0.03185396, 0.03609487, 0.03991033, 0.04813359, 0.05224107, 0.05658854, 0.06914487, 0.0827539, 0.09688206, 0.1113346, 0.1523093, 0.1940146, 0.2774355, 0.3888486, 0.5001704, 0.7228705, 1.31752, 1.912179", \
                        "0.04259429, 0.04803906, 0.05283388, 0.06371866, 0.06852961, 0.07303519, 0.08374772, 0.09506266, 0.1072246, 0.120021, 0.1566515, 0.1955133, 0.2775099, 0.3888847, 0.500322, 0.7230991, 1.317753, 1.912395", \
                        "0.05161031, 0.05819386, 0.06396301, 0.07687563, 0.08246054, 0.08765543, 0.1001979, 0.1113325, 0.1219451, 0.1332346, 0.1663427, 0.2023427, 0.2795743, 0.388943, 0.5003527, 0.7232023, 1.317996, 1.91264", \
                        "0.06049489, 0.06830598, 0.075129, 0.09027912, 0.09678539, 0.1027799, 0.1170702, 0.1297169, 0.1413609, 0.1518533, 0.1816539, 0.2146278, 0.2868465, 0.3909458, 0.5004013, 0.7231714, 1.318287, 1.912846", \
                        "0.06834805, 0.07720644, 0.08497991, 0.1022605, 0.1096333, 0.1164231, 0.1324847, 0.1465078, 0.1594017, 0.171097, 0.1996491, 0.2300805, 0.2978092, 0.3970333, 0.5023955, 0.7232621, 1.318265, 1.913211", \
                        "0.08209826, 0.09262805, 0.1020071, 0.1230959, 0.1321034, 0.14036, 0.1598368, 0.176827, 0.1918297, 0.2055252, 0.2380832, 0.2667471, 0.3268966, 0.4174677, 0.5156358, 0.7254994, 1.318278, 1.913378", \
                        "0.09617243, 0.1081564, 0.1189746, 0.1435948, 0.1542764, 0.164069, 0.1871415, 0.2069715, 0.2247325, 0.2406984, 0.2781889, 0.3106767, 0.3682675, 0.4503913, 0.5410955, 0.7386875, 1.318462, 1.913453", \
                        "0.1092462, 0.1223171, 0.1341986, 0.1617471, 0.1738087, 0.1848928, 0.2112176, 0.2338549, 0.2542145, 0.2723279, 0.3145466, 0.3507573, 0.4132764, 0.4898377, 0.5740781, 0.7605197, 1.31981, 1.913455", \
                        "0.121716, 0.1356342, 0.1483911, 0.1783499, 0.1915267, 0.203815, 0.2329561, 0.2582245, 0.2806225, 0.3010171, 0.347803, 0.3877916, 0.4557075, 0.5333423, 0.6122017, 0.7885874, 1.327357, 1.913544", \
                        "0.1338045, 0.1484027, 0.1618794, 0.1938, 0.2080116, 0.2212887, 0.2530054, 0.2805976, 0.3050714, 0.3276428, 0.3788615, 0.422288, 0.4957115, 0.5784159, 0.6541221, 0.8213576, 1.341396, 1.914365" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
