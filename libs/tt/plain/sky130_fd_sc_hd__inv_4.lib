/* sky130_fd_sc_hd__inv_4_plain_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__inv_4_plain_tt") {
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
    lu_table_template ("del_16x19_inv_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.001056375, 0.00161275, 0.00340734, 0.004304635, 0.00520193, 0.00809615, 0.01099037, 0.01388458, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (13 and 47 of 288), 11 x 13 (2 and 14 of 960), 16 x 19 (0 and 0 of 2160) */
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
            capacitance : 0.008225881;
            fall_capacitance : 0.008225379;
            rise_capacitance : 0.008225881;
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
                cell_fall ("del_16x19_inv_4") {
                    values ( \
                        "0.008766666, 0.00933228, 0.009884389, 0.01158752, 0.01240464, 0.01320481, 0.0157083, 0.01814048, 0.02052123, 0.02289731, 0.03049012, 0.03803428, 0.0530727, 0.07728023, 0.1014699, 0.1498311, 0.2278112, 0.3057846, 0.4617267", \
                        "0.01148221, 0.01243234, 0.01330061, 0.0157073, 0.01675035, 0.01771506, 0.0203977, 0.02285202, 0.02527125, 0.02766625, 0.03529806, 0.04282898, 0.05790396, 0.08213877, 0.1063421, 0.1547172, 0.2327074, 0.3106854, 0.4666322", \
                        "0.01320518, 0.01445056, 0.01558877, 0.01875255, 0.02012674, 0.021401, 0.02500922, 0.02809104, 0.03082323, 0.03327482, 0.04091853, 0.04849573, 0.06350299, 0.08775538, 0.1119703, 0.160356, 0.2383552, 0.3163371, 0.472288", \
                        "0.01427044, 0.01576496, 0.0171294, 0.02092218, 0.02257079, 0.02409986, 0.02843647, 0.03214077, 0.03542217, 0.0383967, 0.04660478, 0.05417881, 0.06924951, 0.09339311, 0.1176094, 0.1660025, 0.2440082, 0.3219927, 0.4779465", \
                        "0.01540884, 0.01738575, 0.01918928, 0.02419184, 0.02636493, 0.0283809, 0.03409871, 0.03898908, 0.04331927, 0.04723889, 0.058041, 0.0670564, 0.08246055, 0.1066593, 0.1306647, 0.1790482, 0.2570576, 0.3350429, 0.4909982", \
                        "0.01549997, 0.01788419, 0.02005816, 0.0260824, 0.02869824, 0.03112135, 0.03799794, 0.0438751, 0.04908143, 0.05375998, 0.06675588, 0.07755343, 0.09548951, 0.1199323, 0.144079, 0.1921446, 0.270126, 0.348113, 0.5040598", \
                        "0.0136461, 0.01681142, 0.01969416, 0.02768322, 0.03114894, 0.03435891, 0.04346058, 0.05123458, 0.05811381, 0.06434036, 0.08145085, 0.09566533, 0.1191923, 0.1495702, 0.1748246, 0.2229812, 0.3003711, 0.3782991, 0.5342189", \
                        "0.01019235, 0.01400888, 0.01748504, 0.02711009, 0.03128651, 0.03515654, 0.0461251, 0.05549181, 0.06377545, 0.07126599, 0.09184699, 0.1089335, 0.1371562, 0.1734839, 0.2035074, 0.2537958, 0.3314231, 0.4085911, 0.56445", \
                        "0.005084129, 0.009551703, 0.01361989, 0.02488137, 0.02977007, 0.03429905, 0.04714446, 0.05810902, 0.06781226, 0.0765896, 0.1006754, 0.1206607, 0.1536302, 0.1959832, 0.2309017, 0.2885282, 0.3669137, 0.4445362, 0.5993578", \
                        "-0.0007953388, 0.004243085, 0.008831179, 0.02154546, 0.02706445, 0.03218171, 0.04669228, 0.05909162, 0.0700624, 0.07998533, 0.1072289, 0.1298077, 0.1670561, 0.2148209, 0.2541411, 0.3189161, 0.4025539, 0.4800293, 0.6343211", \
                        "-0.007211496, -0.001659001, 0.003399741, 0.01742748, 0.02351756, 0.0291672, 0.04519727, 0.05889863, 0.07103066, 0.08199999, 0.1121271, 0.1370966, 0.1782552, 0.2310028, 0.2743872, 0.3457074, 0.4373921, 0.5156247, 0.6707506", \
                        "-0.01401583, -0.007996602, -0.002510723, 0.01271713, 0.01933793, 0.02547436, 0.04290206, 0.05781049, 0.07101125, 0.08295336, 0.1157589, 0.1429463, 0.1877646, 0.2451374, 0.2922831, 0.3697364, 0.4691354, 0.5513236, 0.7062512", \
                        "-0.0307518, -0.02379281, -0.01743754, 0.0002403189, 0.007940331, 0.01508499, 0.0353964, 0.05279716, 0.06821519, 0.08218144, 0.1205651, 0.1523973, 0.2048338, 0.2719489, 0.327005, 0.417302, 0.5328588, 0.6280777, 0.7883334", \
                        "-0.04849087, -0.04072613, -0.03362935, -0.01383, -0.005190538, 0.002839686, 0.02568421, 0.04528652, 0.06266104, 0.07842239, 0.1217472, 0.1577188, 0.21701, 0.2928663, 0.35504, 0.4569081, 0.586993, 0.6940227, 0.8703331", \
                        "-0.06691103, -0.05844862, -0.05069114, -0.02900432, -0.01953264, -0.0107101, 0.01440536, 0.03598559, 0.05515284, 0.072518, 0.1203585, 0.1600956, 0.2256401, 0.3094962, 0.3782262, 0.4906968, 0.6341689, 0.7519944, 0.9458454", \
                        "-0.08582689, -0.07674036, -0.06839937, -0.04501777, -0.0347734, -0.02524604, 0.001950109, 0.02534941, 0.04613326, 0.06499365, 0.1169774, 0.1602098, 0.2315694, 0.3228475, 0.3976775, 0.5200356, 0.6760042, 0.8038994, 1.014113" \
                    );
                }
                cell_rise ("del_16x19_inv_4") {
                    values ( \
                        "0.01386437, 0.01512872, 0.01636837, 0.0202413, 0.02211162, 0.02396485, 0.02979012, 0.03546252, 0.04104157, 0.04655851, 0.06412152, 0.08151064, 0.1160881, 0.1716522, 0.2271315, 0.3380036, 0.5167373, 0.6954387, 1.052815", \
                        "0.01990259, 0.02103326, 0.02216288, 0.02578347, 0.02757694, 0.02936103, 0.03505811, 0.04065624, 0.04623648, 0.05177466, 0.06944423, 0.08693466, 0.1216588, 0.1773588, 0.2329153, 0.3438703, 0.5226654, 0.7013975, 1.058804", \
                        "0.0253794, 0.02706085, 0.02859044, 0.03271896, 0.03444789, 0.03617784, 0.04174919, 0.04729574, 0.05281828, 0.05831834, 0.07590303, 0.09341215, 0.1282076, 0.1840026, 0.2396202, 0.350651, 0.5295077, 0.7082716, 1.065711", \
                        "0.02990674, 0.0319214, 0.03374983, 0.03880171, 0.04099517, 0.04303319, 0.04867204, 0.05415263, 0.05962459, 0.06508817, 0.08264055, 0.1000507, 0.1348577, 0.1907038, 0.2463632, 0.3574519, 0.5363593, 0.7151505, 1.07262", \
                        "0.03862846, 0.04131353, 0.04374436, 0.05042684, 0.05331227, 0.05598173, 0.06354863, 0.0700323, 0.07570803, 0.08109848, 0.09850395, 0.1158904, 0.1504537, 0.2063178, 0.2620218, 0.3731911, 0.5521812, 0.7310292, 1.088557", \
                        "0.04595349, 0.04920947, 0.05215739, 0.06025346, 0.06374196, 0.06696479, 0.07606944, 0.08383527, 0.0907154, 0.09696109, 0.1146327, 0.1319371, 0.1665358, 0.2221028, 0.2778037, 0.3890035, 0.5680461, 0.7469317, 1.104507", \
                        "0.0601777, 0.06448942, 0.06840806, 0.07921007, 0.08386826, 0.08817505, 0.1003166, 0.1106291, 0.1197239, 0.1279424, 0.1505284, 0.1693729, 0.2037694, 0.259303, 0.3148172, 0.4256674, 0.6047475, 0.7836632, 1.141318", \
                        "0.07253236, 0.07765048, 0.08232622, 0.09529002, 0.1009066, 0.1061081, 0.120801, 0.133288, 0.1442886, 0.1542131, 0.1813777, 0.2039147, 0.241317, 0.2966791, 0.3520933, 0.4625441, 0.6415838, 0.8205212, 1.178196", \
                        "0.08559542, 0.09145848, 0.09683069, 0.1118356, 0.1183778, 0.1244504, 0.1416576, 0.1563201, 0.1692547, 0.1809146, 0.2128038, 0.2391674, 0.2826643, 0.3399593, 0.3952718, 0.5059623, 0.6842058, 0.8630733, 1.220758", \
                        "0.09790315, 0.1043814, 0.1103375, 0.1270541, 0.1343798, 0.1411906, 0.1605781, 0.1771586, 0.1918092, 0.205031, 0.2411866, 0.2710323, 0.3201358, 0.3832669, 0.4385789, 0.5491536, 0.7268875, 0.9057388, 1.263316", \
                        "0.1097057, 0.1167155, 0.1231761, 0.1413736, 0.149378, 0.1568413, 0.1781519, 0.1964412, 0.2126408, 0.2272817, 0.2673469, 0.3004125, 0.3547148, 0.4242724, 0.4819858, 0.5924325, 0.7697405, 0.9484579, 1.305999", \
                        "0.1211355, 0.1286212, 0.1355297, 0.1550421, 0.1636521, 0.1716939, 0.1947207, 0.2145627, 0.2321677, 0.2481079, 0.291799, 0.327871, 0.3870707, 0.4626888, 0.5249819, 0.6357805, 0.8139967, 0.9923325, 1.34884", \
                        "0.1465092, 0.1549267, 0.1627164, 0.184825, 0.1946235, 0.2038069, 0.2302322, 0.2531637, 0.27361, 0.2921919, 0.3433518, 0.3857011, 0.4551973, 0.5437364, 0.6162782, 0.7359076, 0.9138342, 1.091972, 1.447719", \
                        "0.1709476, 0.1801418, 0.1886671, 0.2129452, 0.2237512, 0.2338816, 0.2631707, 0.2887025, 0.3115736, 0.3324286, 0.3900669, 0.4379708, 0.5167481, 0.6169916, 0.6989421, 0.8332452, 1.013868, 1.191865, 1.546632", \
                        "0.1947592, 0.2046224, 0.2137796, 0.2399464, 0.2516158, 0.2625824, 0.2943611, 0.3221653, 0.3471456, 0.3699692, 0.4333705, 0.4862933, 0.5734756, 0.6845477, 0.775249, 0.9234059, 1.114059, 1.291819, 1.647912", \
                        "0.2181105, 0.2285569, 0.2382823, 0.2661244, 0.2785691, 0.2902785, 0.3242622, 0.3540869, 0.3809452, 0.4055599, 0.4741289, 0.5316067, 0.6265503, 0.7476832, 0.8465428, 1.007805, 1.213602, 1.392019, 1.747865" \
                    );
                }
                fall_transition ("del_16x19_inv_4") {
                    values ( \
                        "0.003134923, 0.003615851, 0.004123789, 0.005957223, 0.006906143, 0.007854313, 0.01091205, 0.01397287, 0.01703987, 0.0200932, 0.02995417, 0.03981108, 0.05952735, 0.09132413, 0.1231226, 0.1867182, 0.2892839, 0.3918486, 0.5969786", \
                        "0.005307592, 0.005930199, 0.006502016, 0.008081004, 0.008710617, 0.009391378, 0.01182825, 0.01448935, 0.01728656, 0.02017766, 0.02995951, 0.03984024, 0.0595582, 0.09135321, 0.1231472, 0.1867405, 0.2893055, 0.3918704, 0.5970005", \
                        "0.007321306, 0.008113796, 0.008832892, 0.01085212, 0.01174443, 0.01258025, 0.01499417, 0.0171035, 0.01944032, 0.02193193, 0.03063151, 0.03996588, 0.05961353, 0.09139632, 0.1231876, 0.1867763, 0.2893359, 0.3918955, 0.597027", \
                        "0.009171413, 0.01011461, 0.01096757, 0.0133306, 0.01436819, 0.01533027, 0.01812828, 0.02058619, 0.02276057, 0.02488609, 0.03264732, 0.04123003, 0.05974069, 0.09144715, 0.1232102, 0.1868136, 0.2893702, 0.3919303, 0.5970551", \
                        "0.01296731, 0.01421879, 0.01534362, 0.01841813, 0.01974417, 0.02097846, 0.02449685, 0.02755365, 0.03030691, 0.03284254, 0.03999362, 0.04707353, 0.06320369, 0.09221066, 0.1233603, 0.1869163, 0.2894472, 0.3919918, 0.5971173", \
                        "0.01634157, 0.01786272, 0.01922585, 0.02292409, 0.02451084, 0.02597476, 0.0301309, 0.03371247, 0.0369203, 0.03988548, 0.04813265, 0.05524437, 0.06935589, 0.09579945, 0.1248073, 0.1869887, 0.2895179, 0.3920674, 0.5971833", \
                        "0.02325965, 0.02529376, 0.0271119, 0.03203145, 0.03412733, 0.03605898, 0.04148489, 0.04611505, 0.05022299, 0.05395182, 0.06436313, 0.07321755, 0.08833269, 0.1103499, 0.1353421, 0.1910922, 0.289954, 0.3923405, 0.5973459", \
                        "0.02950781, 0.03195687, 0.0341536, 0.04008672, 0.04261232, 0.04493529, 0.05145215, 0.05697631, 0.06186609, 0.06630158, 0.07856396, 0.08889511, 0.1064047, 0.1297574, 0.1515397, 0.2017748, 0.2934622, 0.3928436, 0.5975144", \
                        "0.03622767, 0.03908334, 0.04164556, 0.04858312, 0.05154173, 0.05426141, 0.06187719, 0.06833712, 0.07401776, 0.07915585, 0.09333905, 0.1052061, 0.1251987, 0.1516345, 0.17417, 0.2189589, 0.3037442, 0.3971419, 0.5977666", \
                        "0.04260652, 0.0458118, 0.04869522, 0.05651626, 0.05985755, 0.06292919, 0.07154163, 0.07882537, 0.08523631, 0.09102579, 0.1069205, 0.1202215, 0.1424228, 0.1716902, 0.1964693, 0.2397532, 0.3182331, 0.406522, 0.5995748", \
                        "0.04872958, 0.05225119, 0.05541958, 0.06403379, 0.06772565, 0.07112032, 0.08063297, 0.08868246, 0.09575103, 0.1021451, 0.1196533, 0.1342452, 0.1585672, 0.1904156, 0.2172628, 0.2629419, 0.3357722, 0.4193127, 0.6044289", \
                        "0.05466533, 0.05846629, 0.06189435, 0.07124928, 0.07524941, 0.07893959, 0.0892928, 0.09804685, 0.1057434, 0.1126942, 0.1317001, 0.1475239, 0.1737774, 0.2081143, 0.2369629, 0.2857419, 0.3556998, 0.4348792, 0.6127308", \
                        "0.06779478, 0.07215206, 0.07610332, 0.08695415, 0.09162598, 0.09593138, 0.1080242, 0.118255, 0.1272628, 0.1353714, 0.1575474, 0.1759355, 0.2063977, 0.2458739, 0.278905, 0.3343388, 0.4079307, 0.4782923, 0.6414344", \
                        "0.08041056, 0.08523442, 0.08962437, 0.1017647, 0.1070159, 0.1118545, 0.1254922, 0.1370343, 0.147227, 0.156366, 0.1814411, 0.2021682, 0.236386, 0.2805435, 0.3173818, 0.3788281, 0.460066, 0.5293504, 0.6791248", \
                        "0.09267081, 0.09787596, 0.102645, 0.1159242, 0.1216885, 0.1270016, 0.1420541, 0.1548147, 0.1660369, 0.1761842, 0.2038607, 0.2267419, 0.26446, 0.3130238, 0.3532825, 0.4204463, 0.5085907, 0.5832375, 0.7235895", \
                        "0.1047089, 0.1102241, 0.1153027, 0.1296028, 0.1358214, 0.1415987, 0.1579172, 0.1717836, 0.1840208, 0.1950516, 0.2251816, 0.2500624, 0.2910177, 0.3436872, 0.3872454, 0.4596625, 0.5542456, 0.6342056, 0.7732533" \
                    );
                }
                receiver_capacitance1_fall ("del_16x19_inv_4") {
                    values ( \
                        "0.00607378, 0.006091252, 0.006107031, 0.00614975, 0.006157778, 0.006176522, 0.006226375, 0.00626387, 0.006292701, 0.006315361, 0.006363344, 0.006391016, 0.006421347, 0.006444174, 0.006468264, 0.006467137, 0.006475172, 0.006479042, 0.006482817", \
                        "0.00631098, 0.006318529, 0.006325301, 0.006343008, 0.006349994, 0.006356126, 0.006371765, 0.006369463, 0.006382696, 0.006393936, 0.006420833, 0.006438693, 0.006460625, 0.006478952, 0.006488803, 0.006499119, 0.006506607, 0.006510296, 0.006513948", \
                        "0.006403049, 0.006407111, 0.006410761, 0.006420735, 0.006424802, 0.006428407, 0.006437473, 0.006443868, 0.006448515, 0.006452038, 0.006450963, 0.006462461, 0.006477954, 0.006492247, 0.00650048, 0.006509531, 0.006516385, 0.00651985, 0.006523337", \
                        "0.006450036, 0.00645216, 0.006454219, 0.006460256, 0.006462842, 0.006465194, 0.006471205, 0.006475522, 0.006478673, 0.006481025, 0.006485146, 0.006477124, 0.006488457, 0.006499748, 0.006506655, 0.006514602, 0.006520868, 0.006524117, 0.006527443", \
                        "0.006504382, 0.006504778, 0.00650525, 0.006506782, 0.006509444, 0.006511382, 0.006510788, 0.006512691, 0.006514154, 0.00651526, 0.006517098, 0.006517336, 0.006503327, 0.006510194, 0.006514881, 0.0065208, 0.006525895, 0.006528691, 0.006531664", \
                        "0.00653174, 0.006531431, 0.006531208, 0.00653092, 0.006530925, 0.006530975, 0.006531381, 0.006531984, 0.006532526, 0.006532773, 0.0065336, 0.006533426, 0.006531506, 0.006516774, 0.006520014, 0.006524449, 0.006528587, 0.006530987, 0.006533638", \
                        "0.00656314, 0.006562238, 0.006561459, 0.006559498, 0.006558746, 0.006558107, 0.006556585, 0.006555585, 0.006554882, 0.006555647, 0.006553323, 0.006552438, 0.006550455, 0.006546629, 0.006542236, 0.006529775, 0.006532301, 0.006533963, 0.006535974", \
                        "0.006578686, 0.006578041, 0.006576751, 0.006574265, 0.006573257, 0.006572367, 0.006570094, 0.006568432, 0.006567147, 0.006566132, 0.006563921, 0.006562521, 0.006560251, 0.006556879, 0.00655339, 0.006533295, 0.006534743, 0.006535851, 0.006537338", \
                        "0.006590114, 0.006589032, 0.00658804, 0.00658534, 0.006584177, 0.006583138, 0.006580287, 0.006578055, 0.006576325, 0.006574971, 0.006571953, 0.006569988, 0.006567353, 0.006564069, 0.00656107, 0.006555196, 0.006537245, 0.006537494, 0.006539354", \
                        "0.006598433, 0.006597327, 0.006596308, 0.006593461, 0.006592252, 0.006591139, 0.006588098, 0.006585678, 0.006583681, 0.00658202, 0.006578023, 0.006575434, 0.006572313, 0.006568966, 0.006566192, 0.006561056, 0.006544745, 0.006538825, 0.006546149", \
                        "0.006604465, 0.006603386, 0.006602383, 0.006599541, 0.006598306, 0.006597167, 0.006594032, 0.006591508, 0.006589397, 0.006587606, 0.006586144, 0.006580298, 0.006576347, 0.006572634, 0.00656993, 0.006565253, 0.006550194, 0.006543295, 0.006551041", \
                        "0.006609007, 0.006607971, 0.006606999, 0.006604221, 0.006603, 0.006601869, 0.006598717, 0.006596131, 0.006593966, 0.006592102, 0.006587533, 0.006584329, 0.006580499, 0.006575793, 0.006572919, 0.006568459, 0.006562166, 0.0065561, 0.006554607", \
                        "0.006616161, 0.00661523, 0.006614344, 0.006611782, 0.00661063, 0.006609553, 0.0066065, 0.006603931, 0.006601728, 0.006599811, 0.00659741, 0.006591456, 0.006586601, 0.006581764, 0.00657861, 0.006574048, 0.006568432, 0.006563519, 0.006559992", \
                        "0.006620745, 0.006619905, 0.006619105, 0.006616751, 0.006615686, 0.00661468, 0.006611785, 0.006609309, 0.006607154, 0.006605255, 0.006600356, 0.00659671, 0.00659154, 0.006586277, 0.006582849, 0.006578206, 0.006572865, 0.006568359, 0.006563895", \
                        "0.006623944, 0.006623181, 0.006622454, 0.006620291, 0.006619301, 0.006618364, 0.006615638, 0.006613277, 0.006611197, 0.006609345, 0.006604493, 0.006600806, 0.006595469, 0.006589911, 0.006586245, 0.00658145, 0.006576237, 0.006572149, 0.006570152", \
                        "0.006626309, 0.006625611, 0.006624942, 0.006622946, 0.006622028, 0.006621151, 0.006618586, 0.006616341, 0.006614345, 0.006612554, 0.006607796, 0.006604119, 0.006598712, 0.00659296, 0.006589109, 0.006584091, 0.006578909, 0.006574978, 0.006572902" \
                    );
                }
                receiver_capacitance1_rise ("del_16x19_inv_4") {
                    values ( \
                        "0.00607719, 0.006172501, 0.006262762, 0.006505671, 0.006604447, 0.006690213, 0.006899241, 0.007038381, 0.007126573, 0.007199466, 0.007338802, 0.007410341, 0.007481619, 0.007530447, 0.007566274, 0.007575462, 0.00759025, 0.007597195, 0.00760386", \
                        "0.006793366, 0.006818834, 0.006845881, 0.006935116, 0.006977932, 0.007018348, 0.00713, 0.007215499, 0.007280786, 0.007331253, 0.007433001, 0.007476868, 0.007537821, 0.007581138, 0.007601963, 0.007622126, 0.007635793, 0.007642243, 0.00764845", \
                        "0.007196856, 0.007197487, 0.007200949, 0.007223205, 0.007237711, 0.007253267, 0.007303885, 0.007349603, 0.007388352, 0.007420558, 0.007492111, 0.007533754, 0.00756396, 0.007600638, 0.007618848, 0.007636843, 0.007649245, 0.007655156, 0.007660879", \
                        "0.007445535, 0.00743251, 0.007423562, 0.007411618, 0.007411478, 0.007413634, 0.00742919, 0.007449595, 0.00747009, 0.007488967, 0.007536063, 0.007566698, 0.00760103, 0.007612821, 0.007628522, 0.007644417, 0.007655591, 0.007660979, 0.007666236", \
                        "0.007773934, 0.007747104, 0.007727371, 0.007676294, 0.007659157, 0.007645999, 0.007620353, 0.007609038, 0.007604898, 0.00760451, 0.007612804, 0.007623527, 0.007639991, 0.007653972, 0.007643954, 0.0076553, 0.007663763, 0.007667988, 0.007672201", \
                        "0.00795274, 0.007920747, 0.007894038, 0.007829693, 0.007805948, 0.00778559, 0.007737346, 0.007711835, 0.007695673, 0.00768293, 0.007670155, 0.007667119, 0.007669413, 0.007674633, 0.007677359, 0.007663394, 0.007669296, 0.007672402, 0.007675601", \
                        "0.008220459, 0.008162726, 0.00812049, 0.008035251, 0.008007027, 0.007983564, 0.007925647, 0.007883716, 0.00785167, 0.007826485, 0.007774776, 0.007748396, 0.00772284, 0.007710356, 0.007706024, 0.007701317, 0.00767992, 0.007680412, 0.007681216", \
                        "0.008436937, 0.008350598, 0.00828773, 0.008163671, 0.008125038, 0.008094676, 0.008027595, 0.007983422, 0.007949765, 0.0079223, 0.007859526, 0.007820929, 0.007777752, 0.007747245, 0.007733447, 0.007720379, 0.007710077, 0.007687875, 0.00768622", \
                        "0.008649606, 0.008538696, 0.008456187, 0.008291211, 0.008240641, 0.008199428, 0.008112868, 0.008059943, 0.008022696, 0.007993894, 0.007928296, 0.007884318, 0.007829648, 0.007785709, 0.007763568, 0.007742115, 0.007726585, 0.007717591, 0.007692759", \
                        "0.008832078, 0.008703198, 0.008605479, 0.00840624, 0.008343668, 0.008293746, 0.00818747, 0.008123397, 0.008079653, 0.008047139, 0.007977892, 0.007932472, 0.007872542, 0.007819404, 0.007790799, 0.007761642, 0.007740681, 0.007729687, 0.007706217", \
                        "0.008988859, 0.008847992, 0.008738971, 0.008511657, 0.008438565, 0.008380917, 0.00825635, 0.008181184, 0.008130261, 0.008093699, 0.008017044, 0.007970057, 0.007907905, 0.007849105, 0.007815474, 0.007779718, 0.00775808, 0.007740219, 0.007724909", \
                        "0.009124013, 0.008975881, 0.00885886, 0.008608996, 0.008527465, 0.008462332, 0.008321073, 0.008235389, 0.008177362, 0.008135088, 0.008050792, 0.008001124, 0.007937442, 0.007875384, 0.007837926, 0.007796948, 0.007765827, 0.007750054, 0.007732637", \
                        "0.009370439, 0.009218265, 0.009092116, 0.008807644, 0.008710471, 0.008632085, 0.008458104, 0.008350714, 0.008277467, 0.008224056, 0.008120225, 0.008061799, 0.007990772, 0.007925047, 0.007882666, 0.007831955, 0.007791552, 0.007770671, 0.007748478", \
                        "0.009548934, 0.009403821, 0.009277508, 0.008976445, 0.008869198, 0.008781201, 0.00858158, 0.008455844, 0.008369183, 0.008305629, 0.008180299, 0.008110949, 0.008032746, 0.007963667, 0.007920242, 0.007862825, 0.007814981, 0.007789451, 0.007762449", \
                        "0.009676893, 0.009547555, 0.009426073, 0.009121585, 0.009007621, 0.008913903, 0.008693924, 0.008552824, 0.008454439, 0.008382585, 0.008237607, 0.008157802, 0.008069351, 0.007995302, 0.007949366, 0.007889843, 0.007836484, 0.007806897, 0.00777538", \
                        "0.00974665, 0.009660133, 0.009546549, 0.009245225, 0.00912894, 0.009030351, 0.008796667, 0.00864286, 0.008534273, 0.00845348, 0.008291911, 0.008202064, 0.008103039, 0.008022721, 0.007975033, 0.007913561, 0.007856228, 0.007823295, 0.007787596" \
                    );
                }
                receiver_capacitance2_fall ("del_16x19_inv_4") {
                    values ( \
                        "0.007272231, 0.007242598, 0.00722144, 0.00718011, 0.007167681, 0.007156725, 0.007131187, 0.007114003, 0.007101501, 0.007091991, 0.007072623, 0.007061872, 0.007050461, 0.007042139, 0.007038744, 0.00703401, 0.007031216, 0.007029876, 0.007028571", \
                        "0.00807566, 0.007911915, 0.00779366, 0.007567937, 0.007500718, 0.007449387, 0.007343179, 0.007283518, 0.007242814, 0.007213696, 0.007157802, 0.007127961, 0.007096498, 0.007073434, 0.007061988, 0.00705061, 0.007042698, 0.007038901, 0.007035206", \
                        "0.008870298, 0.00861972, 0.008420527, 0.008021639, 0.007897156, 0.00780075, 0.007599033, 0.007482752, 0.007406992, 0.007353679, 0.007254681, 0.00720207, 0.007147362, 0.007107495, 0.007087706, 0.007067962, 0.007054172, 0.007047525, 0.007041032", \
                        "0.009384351, 0.009204178, 0.009002416, 0.008442124, 0.008269351, 0.008136091, 0.007851521, 0.007683998, 0.007573909, 0.007496093, 0.007350414, 0.007276303, 0.007197883, 0.007141044, 0.007112898, 0.007084848, 0.007065247, 0.007055791, 0.007046544", \
                        "0.009735907, 0.009702439, 0.009651074, 0.009352883, 0.009146776, 0.008930243, 0.008398227, 0.008125505, 0.007946496, 0.007817799, 0.00757268, 0.007444608, 0.007314046, 0.007218052, 0.007170626, 0.007123427, 0.007090468, 0.007074569, 0.007059019", \
                        "0.009789442, 0.009784827, 0.009776109, 0.009697515, 0.009618199, 0.009509827, 0.009027066, 0.008569041, 0.008296853, 0.008121974, 0.007788818, 0.007611521, 0.007426915, 0.007294578, 0.007228049, 0.007161805, 0.007115536, 0.007093216, 0.007071384", \
                        "0.009812057, 0.009812534, 0.009812854, 0.009811595, 0.009807858, 0.009799895, 0.009721441, 0.009529, 0.00923675, 0.00891169, 0.008257314, 0.007978839, 0.007684015, 0.007465745, 0.007357122, 0.007249469, 0.007172859, 0.007135844, 0.00709961", \
                        "0.009818166, 0.009818889, 0.009819569, 0.009821262, 0.009821771, 0.009821898, 0.009815125, 0.009779927, 0.009691524, 0.009538805, 0.008813173, 0.008328496, 0.007929601, 0.007634029, 0.007484603, 0.007336078, 0.007229735, 0.00717821, 0.007127694", \
                        "0.009820019, 0.009820886, 0.009821677, 0.009823805, 0.009824717, 0.009825499, 0.009827123, 0.009824574, 0.009809629, 0.009770603, 0.009404432, 0.008833716, 0.008199499, 0.007821676, 0.007628445, 0.007432122, 0.007294631, 0.007226644, 0.00715987", \
                        "0.009819702, 0.009820624, 0.009821476, 0.009823849, 0.009824846, 0.009825748, 0.009828183, 0.00982966, 0.009828631, 0.009821143, 0.009683459, 0.009311929, 0.008489697, 0.008002357, 0.007768577, 0.007528352, 0.007358939, 0.007274723, 0.007191951", \
                        "0.009819015, 0.009819933, 0.009820783, 0.009823212, 0.009824258, 0.009825221, 0.009827857, 0.009829901, 0.009831234, 0.009830893, 0.009786205, 0.009593894, 0.008855367, 0.008177697, 0.007904771, 0.007623029, 0.00742228, 0.007322434, 0.007223638", \
                        "0.009818312, 0.009819196, 0.00982004, 0.009822438, 0.009823495, 0.009824462, 0.009827171, 0.009829367, 0.00983113, 0.009832328, 0.009820448, 0.00973177, 0.009197825, 0.008357575, 0.008037192, 0.007716045, 0.007482631, 0.00736785, 0.007255207", \
                        "0.009816801, 0.009817611, 0.009818386, 0.009820637, 0.009821644, 0.009822592, 0.009825271, 0.009827523, 0.009829442, 0.009831094, 0.009834153, 0.009823806, 0.009647441, 0.008889973, 0.008339974, 0.007923456, 0.00762401, 0.007474637, 0.007327274", \
                        "0.009815631, 0.009816368, 0.00981707, 0.009819149, 0.009820089, 0.009820985, 0.009823548, 0.009825748, 0.009827657, 0.009829333, 0.009833537, 0.009834939, 0.009789765, 0.009364586, 0.008721389, 0.008122565, 0.007761412, 0.00757952, 0.007398428", \
                        "0.009814801, 0.009815468, 0.009816114, 0.009818031, 0.009818908, 0.009819746, 0.009822172, 0.009824287, 0.009826144, 0.009827795, 0.009832085, 0.009835092, 0.009827108, 0.009630195, 0.009130862, 0.00832294, 0.007895039, 0.007682182, 0.00746686", \
                        "0.009814064, 0.00981468, 0.009815268, 0.009817041, 0.009817858, 0.009818641, 0.00982094, 0.009822953, 0.009824746, 0.009826353, 0.009830599, 0.009833822, 0.009835467, 0.00975357, 0.009433678, 0.008558914, 0.008024983, 0.007782827, 0.007535857" \
                    );
                }
                receiver_capacitance2_rise ("del_16x19_inv_4") {
                    values ( \
                        "0.008591476, 0.008322642, 0.008115119, 0.007666401, 0.007513762, 0.007389769, 0.007111238, 0.0069387, 0.006824517, 0.006741399, 0.006586534, 0.006508778, 0.006432382, 0.006380635, 0.006357104, 0.006333328, 0.006317858, 0.00631061, 0.006303664", \
                        "0.009500755, 0.009405076, 0.009259701, 0.008575768, 0.008280675, 0.008067075, 0.007619675, 0.007347223, 0.007163062, 0.007030516, 0.006779117, 0.006652152, 0.00651985, 0.006427153, 0.006382701, 0.006339579, 0.006310215, 0.006296294, 0.006282838", \
                        "0.009186265, 0.009184344, 0.009177744, 0.009100861, 0.00900975, 0.008875607, 0.008275108, 0.007820984, 0.007559529, 0.007374694, 0.007020368, 0.006833995, 0.006645911, 0.006508164, 0.006441106, 0.006375335, 0.006330143, 0.0063086, 0.006287708", \
                        "0.008957116, 0.008969863, 0.008978524, 0.00898723, 0.008980498, 0.008962764, 0.008784737, 0.008414508, 0.008006689, 0.007720656, 0.007259618, 0.007019873, 0.006770225, 0.00659345, 0.006504324, 0.006416296, 0.00635543, 0.006326307, 0.006298003", \
                        "0.00864876, 0.008674374, 0.008693946, 0.008744632, 0.008761551, 0.008774468, 0.008796752, 0.008786049, 0.008718667, 0.008575916, 0.00785736, 0.007439606, 0.007062475, 0.006786277, 0.006652902, 0.006514952, 0.006418599, 0.006372205, 0.00632694", \
                        "0.008477039, 0.008508911, 0.008535496, 0.008599538, 0.008623146, 0.008643369, 0.008691187, 0.008715564, 0.008726255, 0.008718222, 0.008465145, 0.007949399, 0.007347669, 0.006979968, 0.006795707, 0.006614392, 0.006483439, 0.006420074, 0.006358049", \
                        "0.008217412, 0.008275044, 0.008317197, 0.008402203, 0.008430329, 0.008453695, 0.00851133, 0.008553014, 0.00858483, 0.008609703, 0.008653146, 0.008613176, 0.008149887, 0.007415863, 0.007125848, 0.006835396, 0.006632187, 0.006530999, 0.006431283", \
                        "0.008005019, 0.008090727, 0.008153515, 0.008277382, 0.008315927, 0.008346206, 0.008413054, 0.00845702, 0.008490485, 0.008517765, 0.008579852, 0.008613931, 0.008553738, 0.007954929, 0.007447077, 0.007052272, 0.006774406, 0.006640488, 0.006504328", \
                        "0.007793999, 0.007904833, 0.007987272, 0.008152066, 0.008203505, 0.008243699, 0.008330044, 0.008382785, 0.008419866, 0.008448511, 0.008513658, 0.008557101, 0.008599225, 0.008419585, 0.007918756, 0.007293493, 0.006935744, 0.006759522, 0.006587712", \
                        "0.00761288, 0.007741688, 0.007839345, 0.008038418, 0.008101387, 0.008150768, 0.008256847, 0.008320747, 0.00836434, 0.008396709, 0.008465555, 0.008510621, 0.008568717, 0.008561916, 0.008313767, 0.007554293, 0.007094216, 0.00687945, 0.006669159", \
                        "0.007457011, 0.007597811, 0.007706773, 0.007933921, 0.008006949, 0.008064529, 0.008188914, 0.008263915, 0.008314697, 0.008351845, 0.008427412, 0.008474078, 0.008535556, 0.008579513, 0.008498354, 0.007882953, 0.007250252, 0.006997792, 0.006745079", \
                        "0.007322526, 0.007470591, 0.007587558, 0.007837264, 0.007918963, 0.007983799, 0.008124888, 0.008210414, 0.008268308, 0.008310459, 0.00839441, 0.008443779, 0.008506937, 0.008565101, 0.008559768, 0.008176447, 0.007409949, 0.007114259, 0.006824488", \
                        "0.007077045, 0.00722916, 0.007355255, 0.007639578, 0.007736698, 0.007815021, 0.007988846, 0.008096098, 0.008169219, 0.008222523, 0.008327321, 0.008385913, 0.008454792, 0.008519831, 0.008558153, 0.00850067, 0.007875512, 0.007382646, 0.007004152", \
                        "0.006899128, 0.007044185, 0.00717045, 0.007471376, 0.007578564, 0.007666512, 0.007865981, 0.007991587, 0.008078133, 0.008141589, 0.008266635, 0.00833575, 0.008413555, 0.008482102, 0.008525892, 0.008559566, 0.008276542, 0.007709891, 0.007180032", \
                        "0.006771632, 0.006900914, 0.007022346, 0.007327389, 0.007440614, 0.007535071, 0.007754124, 0.0078951, 0.007993383, 0.008065941, 0.008209856, 0.008289442, 0.008377525, 0.008451094, 0.008496605, 0.008551322, 0.008470806, 0.008065881, 0.007356602", \
                        "0.00670215, 0.006788613, 0.006902147, 0.00720335, 0.00731958, 0.007418122, 0.007651673, 0.007805371, 0.007913852, 0.007994553, 0.008155879, 0.008245519, 0.008344202, 0.008424071, 0.008471388, 0.008531479, 0.008539263, 0.008315847, 0.007555308" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_16x19_inv_4") {
                    values ( \
                        "0.007354321, 0.008819028, 0.01028286, 0.01500296, 0.01737274, 0.01972381, 0.02732266, 0.03491552, 0.04250804, 0.05010033, 0.07458211, 0.09906259, 0.1480206, 0.226976, 0.3059314, 0.4638381, 0.7185043, 0.9731673, 1.482496", \
                        "0.008459848, 0.009573728, 0.01076632, 0.01500652, 0.01736317, 0.01972175, 0.02732595, 0.03495807, 0.04255491, 0.05014562, 0.07462329, 0.09909555, 0.1480584, 0.2270122, 0.3059668, 0.463873, 0.7185386, 0.973201, 1.48253", \
                        "0.0121126, 0.01282183, 0.01368076, 0.01703618, 0.01891775, 0.0208865, 0.02766881, 0.03492836, 0.04253417, 0.05013511, 0.0746738, 0.09915298, 0.1481035, 0.2270525, 0.3060105, 0.4639144, 0.7185775, 0.9732413, 1.482569", \
                        "0.01426287, 0.01570422, 0.0170412, 0.02010446, 0.02168797, 0.0233883, 0.02943707, 0.0360494, 0.04301365, 0.05023738, 0.07463971, 0.09919978, 0.1481433, 0.2271044, 0.3060507, 0.4639562, 0.7186175, 0.9732804, 1.482609", \
                        "0.01911563, 0.02088043, 0.02249735, 0.02701512, 0.02901859, 0.03091264, 0.0358665, 0.04129688, 0.04725459, 0.05357909, 0.07561718, 0.09918806, 0.1482958, 0.2272144, 0.3061473, 0.4640584, 0.7187187, 0.9733774, 1.482703", \
                        "0.02349712, 0.02560235, 0.02750402, 0.03276267, 0.0350408, 0.03719246, 0.04339508, 0.04855479, 0.05365237, 0.05920793, 0.07918347, 0.1011234, 0.1481892, 0.2273183, 0.3062839, 0.4641655, 0.718809, 0.9734798, 1.482799", \
                        "0.03210474, 0.03494295, 0.03749642, 0.04442142, 0.04736632, 0.05010596, 0.05784583, 0.06454333, 0.07058117, 0.07614732, 0.09270326, 0.1114123, 0.1533427, 0.2277487, 0.3062826, 0.4644379, 0.7190781, 0.9737228, 1.483024", \
                        "0.03933488, 0.04279262, 0.04593044, 0.05440253, 0.05798836, 0.06129371, 0.07058022, 0.0784585, 0.08546652, 0.09187591, 0.1100477, 0.126352, 0.1638566, 0.2327927, 0.3074411, 0.4647611, 0.7192239, 0.973966, 1.483237", \
                        "0.0466832, 0.0507463, 0.05441761, 0.06447448, 0.06875677, 0.0726931, 0.08364689, 0.09288371, 0.1009903, 0.1083192, 0.1288146, 0.1464615, 0.1800352, 0.2433584, 0.3134711, 0.4646374, 0.7197141, 0.9742564, 1.483572", \
                        "0.05340926, 0.05793571, 0.06207352, 0.07350533, 0.07840589, 0.08289127, 0.09543495, 0.1059794, 0.1151805, 0.1234478, 0.1462415, 0.1655743, 0.1989483, 0.2573389, 0.3233208, 0.4681659, 0.7201272, 0.9744766, 1.483878", \
                        "0.05973934, 0.06465079, 0.06918194, 0.08176795, 0.08722313, 0.09223283, 0.1062666, 0.1180318, 0.1282408, 0.1374681, 0.1625062, 0.1835113, 0.2193099, 0.2738304, 0.3361216, 0.4748008, 0.721082, 0.9750042, 1.484087", \
                        "0.06577415, 0.07103181, 0.07589847, 0.0895188, 0.09543732, 0.1009395, 0.1163301, 0.1292248, 0.1404779, 0.1505416, 0.1778466, 0.2005576, 0.2387805, 0.2922247, 0.3510222, 0.4841223, 0.7220366, 0.9743385, 1.484416", \
                        "0.07903453, 0.0849081, 0.09038416, 0.1059539, 0.1128125, 0.1192155, 0.1373125, 0.1526838, 0.1660854, 0.1780533, 0.2103683, 0.2368197, 0.2805146, 0.3384965, 0.3915063, 0.512665, 0.7357051, 0.9772399, 1.485299", \
                        "0.09170062, 0.09803043, 0.1039773, 0.1210761, 0.128699, 0.1358121, 0.1562009, 0.1736382, 0.1889579, 0.2027206, 0.2397285, 0.2697836, 0.3189463, 0.3828062, 0.4373676, 0.5487287, 0.7581574, 0.9889838, 1.485854", \
                        "0.1040161, 0.1107107, 0.1170091, 0.1353522, 0.1436134, 0.1513503, 0.1737005, 0.1929582, 0.2099732, 0.2253006, 0.2666103, 0.3002229, 0.3546577, 0.4244498, 0.4833098, 0.5899593, 0.7872792, 1.008011, 1.487956", \
                        "0.1160962, 0.1230473, 0.1296831, 0.1490629, 0.1578606, 0.1661222, 0.190139, 0.211002, 0.2295445, 0.2462518, 0.2916829, 0.3285297, 0.3881755, 0.4637685, 0.526657, 0.6349974, 0.8211199, 1.032744, 1.497771" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
