/* sky130_fd_sc_hd__nor2_1_extracted_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__nor2_1_extracted_tt") {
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
    lu_table_template ("del_12x14_nor2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
        index_2 ("0.0005, 0.00083964, 0.00117928, 0.00157981, 0.00198034, 0.0027814, 0.004670745, 0.00656009, 0.01101625, 0.0154724, 0.0259824, 0.0364924, 0.06128095, 0.0860695");
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (13 and 53 of 576), 11 x 13 (0 and 1 of 1920), 12 x 14 (0 and 0 of 2288) */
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00656009; state rise B=0, fall B=0 (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.158% rise, -0.000% fall */
            capacitance : 0.002455511;
            fall_capacitance : 0.002455511;
            rise_capacitance : 0.002445797;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00656009; state rise A=0, fall A=0 (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, -0.000% fall */
            capacitance : 0.002500688;
            fall_capacitance : 0.002500688;
            rise_capacitance : 0.002500677;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A|B))";
            max_capacitance : 0.0860695;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* side states B=0; slowest at the reference point: cell_rise B=0 fall, cell_fall B=0 rise; largest receiver capacitance there: rise B=0, fall B=0 */
                cell_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.01809216, 0.01937387, 0.02062762, 0.02207863, 0.02350602, 0.02630856, 0.0327563, 0.03907194, 0.0537291, 0.06823737, 0.1022422, 0.1361303, 0.2159053, 0.2956003", \
                        "0.02300921, 0.02425139, 0.02547928, 0.02691016, 0.02832493, 0.03111439, 0.0375451, 0.04384895, 0.05848279, 0.07299714, 0.1070088, 0.1408999, 0.2206765, 0.3003747", \
                        "0.033238, 0.03483339, 0.03633903, 0.03802374, 0.03962371, 0.04261552, 0.04897724, 0.05523114, 0.06984531, 0.08432999, 0.1182685, 0.15214, 0.2319201, 0.3116175", \
                        "0.04099425, 0.0430679, 0.04503136, 0.04722385, 0.04930611, 0.0531991, 0.06131223, 0.06840647, 0.08311764, 0.09756602, 0.1314862, 0.1652928, 0.2449653, 0.3246588", \
                        "0.04662648, 0.04910632, 0.05145043, 0.05407495, 0.05656544, 0.06121668, 0.07091632, 0.07936901, 0.09631418, 0.1109113, 0.1447658, 0.1785594, 0.2581166, 0.337736", \
                        "0.05538778, 0.05863215, 0.06171154, 0.06516133, 0.06843556, 0.07455012, 0.08729294, 0.09839148, 0.1205481, 0.1391943, 0.1755793, 0.2092665, 0.2887351, 0.3681963", \
                        "0.06079115, 0.06467886, 0.0683748, 0.07249987, 0.07642823, 0.08377643, 0.09907906, 0.1123978, 0.1389573, 0.1612506, 0.2045, 0.2401732, 0.3194605, 0.3988573", \
                        "0.06655671, 0.07166968, 0.07651688, 0.08196055, 0.08714114, 0.09682692, 0.117039, 0.1346296, 0.1696771, 0.1990084, 0.2556615, 0.3021, 0.3907106, 0.4698212", \
                        "0.06696137, 0.0731065, 0.07894646, 0.08547432, 0.09169741, 0.1033573, 0.1276619, 0.1488311, 0.1909984, 0.2262484, 0.2942054, 0.349768, 0.4553984, 0.5412021", \
                        "0.06353199, 0.07070717, 0.07751057, 0.08515441, 0.09244122, 0.1060559, 0.1345097, 0.159294, 0.2086612, 0.2499174, 0.329351, 0.3941428, 0.5169873, 0.6164744", \
                        "0.05730659, 0.06539672, 0.07308419, 0.08170115, 0.08991964, 0.1053109, 0.1374846, 0.165487, 0.2213176, 0.267952, 0.3576891, 0.4308399, 0.5692118, 0.6810353", \
                        "0.03931686, 0.04900881, 0.05823642, 0.06858066, 0.07846754, 0.09694359, 0.1356361, 0.1693588, 0.2365558, 0.2927641, 0.4008047, 0.488738, 0.6547772, 0.7885409" \
                    );
                }
                cell_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.06389882, 0.06940331, 0.07485219, 0.08122113, 0.08754195, 0.1000781, 0.1292981, 0.1582615, 0.2261509, 0.2937967, 0.4530239, 0.612095, 0.9870986, 1.362024", \
                        "0.06852725, 0.07398334, 0.07940491, 0.08576712, 0.09210266, 0.1046912, 0.1340928, 0.1632308, 0.2314274, 0.2992717, 0.4587579, 0.6179623, 0.9931141, 1.368111", \
                        "0.08097657, 0.08633426, 0.09167118, 0.09794463, 0.1042012, 0.1166735, 0.1459369, 0.1750551, 0.2434248, 0.3114588, 0.4712844, 0.6307028, 1.00613, 1.381262", \
                        "0.09487788, 0.1001927, 0.1054865, 0.1117098, 0.1179199, 0.1303074, 0.1594184, 0.1884354, 0.2566892, 0.3247103, 0.4846464, 0.6441998, 1.019839, 1.395095", \
                        "0.1082838, 0.1136843, 0.1189949, 0.1252097, 0.1314016, 0.1437471, 0.1727743, 0.2018237, 0.2698537, 0.337831, 0.4977338, 0.657297, 1.033079, 1.40843", \
                        "0.1342373, 0.1407338, 0.1469966, 0.1541374, 0.1610612, 0.1742561, 0.203361, 0.2322484, 0.300225, 0.3681023, 0.5279235, 0.6874785, 1.063196, 1.438684", \
                        "0.156848, 0.1641994, 0.1712237, 0.1791721, 0.1868246, 0.2014369, 0.2334029, 0.2626806, 0.3306443, 0.3984937, 0.558236, 0.717767, 1.093522, 1.468879", \
                        "0.2008602, 0.2102875, 0.219172, 0.229088, 0.2385095, 0.2561936, 0.2938301, 0.3279185, 0.4006024, 0.4685871, 0.6283894, 0.7878973, 1.163661, 1.539074", \
                        "0.2376705, 0.2490489, 0.2597211, 0.2715719, 0.2827593, 0.3035551, 0.3469523, 0.3854284, 0.465824, 0.5382543, 0.6985946, 0.8581997, 1.234018, 1.609461", \
                        "0.275076, 0.2884124, 0.3009158, 0.3147765, 0.32783, 0.3520114, 0.4018997, 0.445396, 0.5344361, 0.61311, 0.7793773, 0.9392333, 1.31523, 1.690724", \
                        "0.3094286, 0.3244299, 0.3385064, 0.3541155, 0.3688209, 0.3960441, 0.4519861, 0.5003594, 0.5979017, 0.6827377, 0.8590163, 1.020149, 1.396477, 1.772065", \
                        "0.3736307, 0.3912676, 0.407865, 0.4263084, 0.4437065, 0.4760081, 0.5424631, 0.5997234, 0.7135487, 0.8103904, 1.006559, 1.179954, 1.558865, 1.934807" \
                    );
                }
                fall_transition ("del_12x14_nor2_1") {
                    values ( \
                        "0.01328116, 0.01475313, 0.01621487, 0.01792877, 0.01963227, 0.02302187, 0.03098424, 0.03893181, 0.05769741, 0.07649051, 0.1208695, 0.1652729, 0.2700184, 0.3747647", \
                        "0.01331353, 0.0146979, 0.01609298, 0.01775643, 0.01942971, 0.0228467, 0.03090892, 0.03890559, 0.05772259, 0.07651703, 0.1208948, 0.1652965, 0.2700418, 0.3747871", \
                        "0.01844096, 0.01964679, 0.0207433, 0.02198924, 0.02327841, 0.02596968, 0.03273652, 0.03990904, 0.05779348, 0.07652139, 0.120965, 0.1653728, 0.270099, 0.3748443", \
                        "0.02440839, 0.02591817, 0.02734497, 0.02893595, 0.03044722, 0.03327815, 0.03918427, 0.04523574, 0.06096218, 0.07798163, 0.1209584, 0.1653802, 0.270194, 0.3749022", \
                        "0.02970563, 0.03147926, 0.0331536, 0.03501043, 0.03677832, 0.04006873, 0.04692677, 0.05293633, 0.06681744, 0.08229418, 0.122395, 0.165451, 0.2702398, 0.3749773", \
                        "0.04042407, 0.04273032, 0.04488948, 0.04727982, 0.04954382, 0.05373449, 0.06240872, 0.06994506, 0.08508406, 0.09825297, 0.1326568, 0.1711651, 0.270513, 0.3750937", \
                        "0.0498725, 0.05263524, 0.05522779, 0.0580769, 0.06076653, 0.06573765, 0.07596511, 0.0848064, 0.1024267, 0.1173836, 0.1485786, 0.1831791, 0.2752752, 0.3755388", \
                        "0.0689485, 0.07262133, 0.07604482, 0.07982553, 0.08336342, 0.08988901, 0.103186, 0.1145702, 0.1370198, 0.1558702, 0.1926715, 0.2235847, 0.3016845, 0.3908589", \
                        "0.08575707, 0.0902189, 0.09436777, 0.09894283, 0.1032196, 0.1110939, 0.1270457, 0.140623, 0.1672306, 0.189351, 0.2323552, 0.2681243, 0.340506, 0.4202115", \
                        "0.1034, 0.1086885, 0.1135856, 0.1189904, 0.1240148, 0.1332838, 0.1519606, 0.1677953, 0.1986673, 0.2242125, 0.2734491, 0.3141842, 0.3933084, 0.4645862", \
                        "0.1197765, 0.1258032, 0.1314021, 0.1375458, 0.1432948, 0.1538087, 0.1749941, 0.1928786, 0.2276331, 0.2562883, 0.3112734, 0.3564619, 0.4437649, 0.5164211", \
                        "0.1498397, 0.157216, 0.1640743, 0.1716057, 0.1786098, 0.191427, 0.217161, 0.2387603, 0.2805403, 0.314727, 0.3799383, 0.4331729, 0.53528, 0.6193686" \
                    );
                }
                receiver_capacitance1_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.001920643, 0.001924373, 0.00192769, 0.001931139, 0.001939823, 0.00193917, 0.001947317, 0.001952475, 0.001959325, 0.001962929, 0.001967066, 0.001969006, 0.001971069, 0.001971983", \
                        "0.001952879, 0.001953178, 0.001953289, 0.001953627, 0.001954893, 0.001957154, 0.001961364, 0.001964441, 0.001969106, 0.001971857, 0.001975289, 0.001977004, 0.001984823, 0.001979773", \
                        "0.001976037, 0.001976141, 0.001976181, 0.001979463, 0.001976095, 0.001975817, 0.001974859, 0.001974239, 0.001977518, 0.001978024, 0.001980299, 0.001981591, 0.001983156, 0.00198392", \
                        "0.001984731, 0.001984815, 0.001984862, 0.001985175, 0.001984845, 0.001984717, 0.001984107, 0.001983269, 0.001983013, 0.001982575, 0.001983118, 0.001984071, 0.001985334, 0.001985996", \
                        "0.001989351, 0.001989419, 0.001989464, 0.001989478, 0.00198947, 0.001991607, 0.001988984, 0.001991225, 0.001987881, 0.001987556, 0.001986379, 0.00198591, 0.001986942, 0.001987517", \
                        "0.001995423, 0.001995446, 0.001995458, 0.001995459, 0.001995448, 0.001995398, 0.001995187, 0.001994883, 0.001994282, 0.001994067, 0.001993319, 0.001992439, 0.001990103, 0.001990419", \
                        "0.001999366, 0.00199937, 0.001999367, 0.00199936, 0.001999347, 0.001999894, 0.001999174, 0.001998984, 0.001998349, 0.001998192, 0.001997642, 0.002001309, 0.001995277, 0.001993467", \
                        "0.002006003, 0.002005992, 0.002005978, 0.002005962, 0.002005943, 0.002005898, 0.002005788, 0.002005649, 0.002005254, 0.002004988, 0.002004655, 0.002004249, 0.002003192, 0.002002104", \
                        "0.002011318, 0.002011303, 0.002011286, 0.002011269, 0.002011249, 0.002011206, 0.002011107, 0.002010991, 0.002010726, 0.002010425, 0.002010143, 0.002009851, 0.002009086, 0.002008285", \
                        "0.00201671, 0.002016694, 0.002016678, 0.002016661, 0.002016642, 0.002016602, 0.002016514, 0.002016415, 0.002016199, 0.002016488, 0.002015636, 0.002015416, 0.002014835, 0.002014224", \
                        "0.00202154, 0.002021527, 0.002021513, 0.002021498, 0.002021482, 0.002021448, 0.002021373, 0.002021288, 0.002021108, 0.002020906, 0.002020561, 0.002020385, 0.002019918, 0.002019418", \
                        "0.002029885, 0.00202988, 0.002029874, 0.002029867, 0.002029859, 0.002029839, 0.002029797, 0.00202974, 0.00202962, 0.002029475, 0.002029145, 0.002028997, 0.002028668, 0.002028311" \
                    );
                }
                receiver_capacitance1_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.002131777, 0.002135056, 0.002137713, 0.002140293, 0.002148069, 0.002145101, 0.002151069, 0.002155014, 0.002160087, 0.002162701, 0.002165672, 0.002167057, 0.002168526, 0.002169176", \
                        "0.002182985, 0.002187214, 0.00219086, 0.002194536, 0.00219767, 0.002202688, 0.002210281, 0.002214511, 0.002218837, 0.002222828, 0.002227466, 0.002229665, 0.002237931, 0.002233076", \
                        "0.002226084, 0.002228606, 0.002231295, 0.002233463, 0.002235752, 0.002239707, 0.002246494, 0.00225099, 0.002256801, 0.002259429, 0.002260797, 0.002262329, 0.002264903, 0.002266068", \
                        "0.002256923, 0.002257394, 0.002257988, 0.002258771, 0.002260432, 0.00226123, 0.002265387, 0.002267411, 0.002271517, 0.002273749, 0.0022756, 0.002275486, 0.002275124, 0.002276115", \
                        "0.002280389, 0.002279391, 0.002278669, 0.002278094, 0.002277738, 0.00227744, 0.002277836, 0.002278685, 0.002280579, 0.002281871, 0.002286526, 0.002283082, 0.002281077, 0.002280662", \
                        "0.002319128, 0.002315851, 0.002313236, 0.002310748, 0.002308681, 0.002305444, 0.002300677, 0.002298034, 0.002295191, 0.002294046, 0.002292923, 0.002292255, 0.002290501, 0.002288604", \
                        "0.002350972, 0.002346632, 0.002342801, 0.002338749, 0.002335237, 0.002329343, 0.002319769, 0.002313844, 0.002306462, 0.002303144, 0.002299687, 0.00229805, 0.002295641, 0.002293857", \
                        "0.002395272, 0.002390516, 0.002386238, 0.002381686, 0.002377558, 0.0023703, 0.002356944, 0.002347188, 0.002332478, 0.002323995, 0.002313762, 0.002308855, 0.002303339, 0.00230077", \
                        "0.002424071, 0.002418199, 0.002413035, 0.002407709, 0.002402945, 0.002394894, 0.00238062, 0.00237006, 0.002352771, 0.002341611, 0.002326883, 0.002319266, 0.002310706, 0.002306629", \
                        "0.002452997, 0.002445602, 0.002439132, 0.002432462, 0.00242662, 0.002416828, 0.002400157, 0.002388531, 0.002370109, 0.00235771, 0.002339828, 0.002329857, 0.002318137, 0.002312481", \
                        "0.002479613, 0.002470742, 0.002462995, 0.002455018, 0.002448044, 0.00243639, 0.002416764, 0.002403423, 0.002383308, 0.002370267, 0.002350791, 0.00233918, 0.002324856, 0.002317759", \
                        "0.00252837, 0.002516672, 0.00250654, 0.002496145, 0.002487071, 0.002471922, 0.002446461, 0.002429323, 0.002404382, 0.002390078, 0.002368015, 0.002354711, 0.002336752, 0.002327253" \
                    );
                }
                receiver_capacitance2_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.002146185, 0.002147399, 0.002148145, 0.002148657, 0.00214905, 0.002149081, 0.00214876, 0.002148296, 0.002147465, 0.002146959, 0.002146335, 0.002146026, 0.00214569, 0.002145536", \
                        "0.002184318, 0.002187463, 0.002189911, 0.002191833, 0.002193345, 0.002195408, 0.002197771, 0.002198725, 0.002199428, 0.00219956, 0.00219952, 0.002199433, 0.00219942, 0.002199216", \
                        "0.002274309, 0.002273293, 0.002272513, 0.002271797, 0.002271225, 0.002270359, 0.002268933, 0.00226797, 0.002266684, 0.00226584, 0.002264709, 0.002264093, 0.002263365, 0.002263016", \
                        "0.002377647, 0.002365099, 0.002355454, 0.00234659, 0.002339623, 0.002329333, 0.002315119, 0.00230725, 0.002297742, 0.002292996, 0.002287452, 0.002284916, 0.002282166, 0.002280922", \
                        "0.00247907, 0.002454025, 0.002434682, 0.002416876, 0.00240285, 0.002382162, 0.002353623, 0.00233806, 0.002319119, 0.002309883, 0.002299602, 0.002294719, 0.002289715, 0.002287477", \
                        "0.002688981, 0.002647926, 0.002611908, 0.002575556, 0.002545615, 0.002500818, 0.002438648, 0.002404406, 0.002363427, 0.002343479, 0.002321588, 0.00231152, 0.002300704, 0.002296097", \
                        "0.002819757, 0.002790104, 0.002757862, 0.002719003, 0.002681733, 0.002617885, 0.002521901, 0.002468993, 0.00240572, 0.002374935, 0.00234121, 0.00232584, 0.00230963, 0.002302297", \
                        "0.002889676, 0.002885485, 0.002879413, 0.0028695, 0.002856438, 0.002821443, 0.002713863, 0.002619039, 0.002500978, 0.002445109, 0.002384107, 0.002356396, 0.002327354, 0.002314488", \
                        "0.00289205, 0.002891605, 0.002890837, 0.002889317, 0.00288689, 0.002878337, 0.002833398, 0.002760184, 0.002598583, 0.002514513, 0.002425998, 0.002385972, 0.002344089, 0.002325646", \
                        "0.002888729, 0.002888675, 0.002888592, 0.002888419, 0.002888108, 0.002886724, 0.00287506, 0.002844547, 0.002714558, 0.002598036, 0.002473967, 0.002419715, 0.002363081, 0.002338194", \
                        "0.002884965, 0.002884939, 0.002884912, 0.002884874, 0.002884819, 0.002884582, 0.002881839, 0.002871453, 0.002797571, 0.002686264, 0.002522438, 0.002453455, 0.002382079, 0.002350762", \
                        "0.002877843, 0.002877818, 0.002877795, 0.00287777, 0.002877746, 0.002877699, 0.00287749, 0.002876454, 0.002859861, 0.002807975, 0.00262832, 0.002522222, 0.002420543, 0.002376391" \
                    );
                }
                receiver_capacitance2_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.002099843, 0.002093227, 0.002087862, 0.002082661, 0.002078501, 0.002072215, 0.002062467, 0.002056876, 0.002050006, 0.002046595, 0.002042852, 0.00204115, 0.002039375, 0.0020386", \
                        "0.002186449, 0.002167593, 0.002152241, 0.002137331, 0.002124937, 0.002105424, 0.00207564, 0.00205766, 0.0020345, 0.002022022, 0.002007688, 0.002000955, 0.001993907, 0.001990554", \
                        "0.002509512, 0.002454489, 0.002400264, 0.002348117, 0.002310687, 0.002258946, 0.002184908, 0.002141357, 0.002084601, 0.002054289, 0.002018963, 0.002001663, 0.001982737, 0.001974207", \
                        "0.002592759, 0.002588447, 0.002581146, 0.0025673, 0.002546804, 0.002487413, 0.002332398, 0.002253314, 0.002161392, 0.002112686, 0.00205451, 0.002026235, 0.001995196, 0.001980848", \
                        "0.002579665, 0.002580119, 0.002580129, 0.002579422, 0.002577566, 0.002568245, 0.002499905, 0.002387751, 0.002237663, 0.002172569, 0.002094131, 0.002055161, 0.002012351, 0.00199254", \
                        "0.002548461, 0.002551556, 0.002553986, 0.002556256, 0.002558097, 0.002560833, 0.002562883, 0.002553327, 0.002445597, 0.002308406, 0.002184083, 0.002124305, 0.002055401, 0.00202338", \
                        "0.002519943, 0.002524169, 0.002527884, 0.002531804, 0.002535183, 0.002540802, 0.002549705, 0.002554429, 0.002541482, 0.002468006, 0.002266932, 0.002189876, 0.002099509, 0.002055682", \
                        "0.002479535, 0.002484227, 0.002488441, 0.002492923, 0.00249698, 0.002504094, 0.002517124, 0.002526537, 0.002540298, 0.00254489, 0.002482465, 0.00234117, 0.00219429, 0.002129467", \
                        "0.002452858, 0.002458686, 0.002463805, 0.002469116, 0.002473799, 0.00248175, 0.0024958, 0.002506125, 0.002522894, 0.002533413, 0.002537871, 0.002487401, 0.002278333, 0.002195743", \
                        "0.002425549, 0.002432912, 0.002439348, 0.002445985, 0.002451792, 0.002461511, 0.002478023, 0.002489481, 0.002507536, 0.002519539, 0.002535833, 0.00253419, 0.002402696, 0.002264642", \
                        "0.0024001, 0.002408946, 0.002416666, 0.002424617, 0.002431564, 0.002443161, 0.002462667, 0.002475877, 0.002495711, 0.002508447, 0.00252717, 0.002536349, 0.002489733, 0.002350858", \
                        "0.002353014, 0.002364693, 0.002374805, 0.002385182, 0.002394236, 0.002409345, 0.002434727, 0.002451777, 0.002476532, 0.002491357, 0.002512219, 0.002524963, 0.002534851, 0.002491131" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_12x14_nor2_1") {
                    values ( \
                        "0.05181652, 0.0589008, 0.06598097, 0.07432667, 0.08267072, 0.09934674, 0.1386457, 0.1779169, 0.2704942, 0.3630467, 0.5812969, 0.7995297, 1.314226, 1.828916", \
                        "0.05184153, 0.05893165, 0.06601674, 0.0743681, 0.08270992, 0.09938291, 0.1386804, 0.1779491, 0.2705246, 0.3630772, 0.5813278, 0.7995606, 1.314257, 1.828946", \
                        "0.05189112, 0.05895846, 0.06603306, 0.07438149, 0.08272747, 0.09941101, 0.1387299, 0.1780343, 0.2706058, 0.3631564, 0.5813975, 0.7996331, 1.314328, 1.829017", \
                        "0.05262174, 0.05942375, 0.06633654, 0.07456583, 0.0828394, 0.09945383, 0.13875, 0.1780515, 0.2706565, 0.3632308, 0.5814815, 0.7997216, 1.314414, 1.829101", \
                        "0.05562252, 0.0620711, 0.06859932, 0.07638415, 0.08424008, 0.1001289, 0.1388056, 0.1779626, 0.2706426, 0.3632419, 0.5815492, 0.7998196, 1.314494, 1.829184", \
                        "0.06541552, 0.07118503, 0.07704447, 0.08413417, 0.09140266, 0.1062768, 0.142526, 0.1798637, 0.2707145, 0.3632444, 0.5815778, 0.7998696, 1.314707, 1.829377", \
                        "0.07462301, 0.08101873, 0.08730729, 0.09463317, 0.1016765, 0.1153315, 0.1494808, 0.1852381, 0.2729776, 0.3634281, 0.5815956, 0.7998844, 1.314705, 1.829553", \
                        "0.09616757, 0.1029501, 0.1095736, 0.1171989, 0.124711, 0.1393551, 0.1728715, 0.2050247, 0.2861729, 0.3718297, 0.5825906, 0.7999067, 1.314753, 1.829604", \
                        "0.1169756, 0.1242257, 0.1313147, 0.1394047, 0.1472844, 0.1625889, 0.1970518, 0.2302507, 0.3065045, 0.3874036, 0.5901594, 0.8017415, 1.314791, 1.829675", \
                        "0.1394099, 0.147324, 0.1549503, 0.1636471, 0.1720968, 0.1883177, 0.2243122, 0.2584411, 0.3356359, 0.4114627, 0.6051438, 0.810278, 1.314897, 1.829736", \
                        "0.1601885, 0.1687236, 0.1769441, 0.1862998, 0.1952963, 0.21258, 0.2504308, 0.2858206, 0.3646197, 0.440448, 0.6253953, 0.8241423, 1.318287, 1.829762", \
                        "0.1971946, 0.2068951, 0.2163113, 0.226958, 0.2372135, 0.2566848, 0.298804, 0.3372421, 0.4205417, 0.4988375, 0.6767466, 0.8633499, 1.337214, 1.834776" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0; slowest at the reference point: cell_rise A=0 fall, cell_fall A=0 rise; largest receiver capacitance there: rise A=0, fall A=0 */
                cell_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.01533041, 0.01650456, 0.0176605, 0.01900728, 0.02034106, 0.02298356, 0.02914831, 0.0352755, 0.04965694, 0.06400147, 0.09778812, 0.131554, 0.2111701, 0.2907767", \
                        "0.02008642, 0.02127765, 0.02245283, 0.02382158, 0.02517567, 0.0278532, 0.03406905, 0.04021764, 0.05461189, 0.0689753, 0.1027892, 0.1365688, 0.2161966, 0.2958113", \
                        "0.02771292, 0.0296398, 0.03142807, 0.03339294, 0.03523042, 0.03860088, 0.04542109, 0.05159069, 0.06602644, 0.08039065, 0.1141611, 0.1479276, 0.2275769, 0.3071984", \
                        "0.03284204, 0.03540803, 0.03778992, 0.04040459, 0.04284774, 0.0473214, 0.0563712, 0.06405888, 0.07924751, 0.09360468, 0.127377, 0.1611024, 0.2406529, 0.3202751", \
                        "0.03620692, 0.03930622, 0.04218203, 0.04534239, 0.04829345, 0.05369969, 0.06461509, 0.07386078, 0.09190507, 0.1069017, 0.1406327, 0.1743454, 0.2538114, 0.333354", \
                        "0.04054433, 0.04465597, 0.0484732, 0.05266844, 0.05659079, 0.06377444, 0.0782719, 0.09051833, 0.114312, 0.1338994, 0.1713798, 0.2050083, 0.2843928, 0.3638011", \
                        "0.04221465, 0.0471669, 0.05176773, 0.05682575, 0.06155243, 0.07021614, 0.08770484, 0.1024769, 0.1311154, 0.1546181, 0.1993996, 0.235867, 0.3150871, 0.3944371", \
                        "0.04078172, 0.04734871, 0.05344975, 0.06015493, 0.0664234, 0.07790183, 0.1010933, 0.1206799, 0.1586234, 0.1896742, 0.2485544, 0.2961953, 0.3862371, 0.4653399", \
                        "0.0351561, 0.0430782, 0.05043156, 0.05851659, 0.06606598, 0.07990724, 0.1078573, 0.1314667, 0.1771993, 0.2145956, 0.2853559, 0.3424453, 0.4498982, 0.5366175", \
                        "0.02559807, 0.03488101, 0.04350341, 0.05298013, 0.06183279, 0.07805047, 0.1108018, 0.1384765, 0.1920564, 0.235856, 0.3186515, 0.3853121, 0.5104052, 0.6110383", \
                        "0.01385666, 0.0243527, 0.03409809, 0.04481799, 0.05482978, 0.07317572, 0.1102377, 0.1415405, 0.2021741, 0.2517386, 0.3453445, 0.4206031, 0.5616304, 0.6747996", \
                        "-0.01394906, -0.001331554, 0.01039026, 0.02328084, 0.03533457, 0.05743838, 0.1020761, 0.1398152, 0.2129156, 0.2726398, 0.3854307, 0.4759987, 0.6453126, 0.7807734" \
                    );
                }
                cell_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.05115517, 0.05679913, 0.06236341, 0.06884523, 0.07525906, 0.08793918, 0.1173705, 0.1464545, 0.2144911, 0.2822092, 0.4415154, 0.6006222, 0.9756629, 1.350604", \
                        "0.05431155, 0.05987859, 0.06540052, 0.07186385, 0.07829238, 0.09103889, 0.1207044, 0.1500168, 0.2184543, 0.2864289, 0.4460681, 0.6053455, 0.9805756, 1.355607", \
                        "0.06555819, 0.07096048, 0.07634938, 0.08268236, 0.08899558, 0.1015753, 0.1310482, 0.1603352, 0.2289847, 0.2972043, 0.4572769, 0.6168263, 0.9924042, 1.367607", \
                        "0.0800508, 0.08530451, 0.09057947, 0.09680725, 0.1030338, 0.1154663, 0.1446995, 0.1738337, 0.2423155, 0.3105074, 0.4707105, 0.6304279, 1.006271, 1.38163", \
                        "0.09428259, 0.1001313, 0.1054132, 0.1115078, 0.1176448, 0.1299609, 0.1589994, 0.188108, 0.2562804, 0.3243943, 0.4845317, 0.6442567, 1.020266, 1.395738", \
                        "0.1209725, 0.128452, 0.1354517, 0.1432074, 0.1505201, 0.1640913, 0.1929162, 0.2216513, 0.2895178, 0.3573985, 0.5173117, 0.6769676, 1.052854, 1.428471", \
                        "0.1433507, 0.1522118, 0.1604959, 0.1696684, 0.1782931, 0.1942538, 0.2271401, 0.2559742, 0.3234641, 0.391111, 0.5507143, 0.7102412, 1.086092, 1.461505", \
                        "0.1864528, 0.1978931, 0.2085914, 0.2204347, 0.2315744, 0.2521574, 0.2943553, 0.3306667, 0.4029122, 0.4700601, 0.6289461, 0.788073, 1.163517, 1.538833", \
                        "0.2232502, 0.2366879, 0.2492897, 0.2632666, 0.2764343, 0.3007964, 0.3507555, 0.3936677, 0.4786023, 0.5499116, 0.7080967, 0.8668, 1.241693, 1.616773", \
                        "0.2614949, 0.2767781, 0.291157, 0.3071474, 0.3222502, 0.3502441, 0.407826, 0.4573488, 0.5551573, 0.6369509, 0.7999969, 0.958187, 1.332389, 1.70712", \
                        "0.2970192, 0.3138177, 0.3296704, 0.3473468, 0.3640599, 0.3951581, 0.4593179, 0.5146274, 0.6239441, 0.7151773, 0.8923277, 1.050072, 1.423556, 1.797885", \
                        "0.3631486, 0.3823963, 0.4006156, 0.4209871, 0.4403225, 0.4764466, 0.5515644, 0.6166993, 0.7459224, 0.8538359, 1.062428, 1.234618, 1.606857, 1.980286" \
                    );
                }
                fall_transition ("del_12x14_nor2_1") {
                    values ( \
                        "0.009457077, 0.01089012, 0.01232336, 0.01401345, 0.01570577, 0.01909269, 0.0270727, 0.03505486, 0.05387475, 0.07269547, 0.11709, 0.1614852, 0.2661943, 0.3709034", \
                        "0.01028289, 0.01150633, 0.01277138, 0.01430706, 0.01588295, 0.01910738, 0.02707745, 0.03506314, 0.05389462, 0.07272771, 0.117118, 0.1615111, 0.2662157, 0.3709265", \
                        "0.01613513, 0.01739961, 0.01859734, 0.0199342, 0.02116548, 0.02353919, 0.02981507, 0.03668062, 0.0541815, 0.0727457, 0.1171814, 0.1615854, 0.2662686, 0.3709853", \
                        "0.02200069, 0.02357346, 0.02505503, 0.02670219, 0.02826497, 0.03118211, 0.03726044, 0.04286113, 0.05795276, 0.07462418, 0.117179, 0.1616171, 0.2663526, 0.3710621", \
                        "0.02727495, 0.02912174, 0.03085492, 0.03276793, 0.0345795, 0.03793935, 0.04493051, 0.05105824, 0.06439309, 0.0793984, 0.1189625, 0.1617129, 0.2664244, 0.3711551", \
                        "0.03804211, 0.04044055, 0.04267207, 0.04512684, 0.04743059, 0.05168091, 0.06042952, 0.06801752, 0.08327445, 0.09631443, 0.1298525, 0.1679377, 0.2667232, 0.3712052", \
                        "0.04757367, 0.05044888, 0.0531201, 0.05604513, 0.0587843, 0.06382048, 0.07409835, 0.08294675, 0.1006022, 0.1155777, 0.1464121, 0.1803758, 0.2718217, 0.3717322", \
                        "0.06695969, 0.07075827, 0.07427543, 0.07812637, 0.08171812, 0.08829093, 0.1016051, 0.1129498, 0.1353054, 0.1541188, 0.19095, 0.2218398, 0.2988585, 0.3875826", \
                        "0.08425092, 0.08882572, 0.09305247, 0.09767758, 0.1019811, 0.1098637, 0.1257659, 0.1392715, 0.1657014, 0.1877369, 0.2306208, 0.2663037, 0.3384684, 0.4174176", \
                        "0.1026236, 0.107976, 0.1129219, 0.1183261, 0.1233652, 0.1325724, 0.1511072, 0.166791, 0.197354, 0.2227544, 0.2717613, 0.3124419, 0.3915578, 0.4623646", \
                        "0.1198456, 0.125901, 0.1314867, 0.1376159, 0.1432947, 0.153699, 0.174604, 0.1922506, 0.2266228, 0.2550222, 0.3096624, 0.3547437, 0.441998, 0.5146544", \
                        "0.1519958, 0.1593051, 0.1660458, 0.1734105, 0.1802745, 0.1927866, 0.217891, 0.2390597, 0.2801412, 0.3139329, 0.3786262, 0.431687, 0.533477, 0.6176104" \
                    );
                }
                receiver_capacitance1_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.001846032, 0.001852424, 0.001858088, 0.001863962, 0.001874645, 0.001877591, 0.001891363, 0.001900061, 0.001911581, 0.001917627, 0.001924555, 0.001927796, 0.001931239, 0.001932763", \
                        "0.001899319, 0.001900905, 0.001902206, 0.001903762, 0.001906096, 0.001910215, 0.001917733, 0.001923135, 0.001931216, 0.001935931, 0.001941772, 0.001944675, 0.00195376, 0.001949338", \
                        "0.001942339, 0.001942985, 0.001943526, 0.001944017, 0.001944416, 0.001944947, 0.001945462, 0.00194595, 0.001951018, 0.001952744, 0.001956693, 0.001958909, 0.001961566, 0.001962855", \
                        "0.001959998, 0.001960303, 0.001960566, 0.00196081, 0.001961009, 0.00196129, 0.001961457, 0.001961221, 0.001961987, 0.001962219, 0.001963854, 0.001965485, 0.00196762, 0.00196873", \
                        "0.00196909, 0.001969214, 0.001969326, 0.001969426, 0.001969511, 0.001969635, 0.001969609, 0.001972209, 0.001969445, 0.001969556, 0.001969018, 0.001969004, 0.001970724, 0.001971676", \
                        "0.001979699, 0.001979574, 0.001979463, 0.001979356, 0.001979259, 0.001979089, 0.001978756, 0.001978435, 0.001977966, 0.001977834, 0.001977301, 0.001976567, 0.001974385, 0.001974963", \
                        "0.001985217, 0.001984782, 0.001984577, 0.001984377, 0.001984198, 0.001983885, 0.001983371, 0.001982965, 0.001982187, 0.001981918, 0.001981304, 0.001984947, 0.001978983, 0.001977111", \
                        "0.001991566, 0.001991222, 0.001990644, 0.001990339, 0.001990069, 0.001989589, 0.001988791, 0.001988175, 0.001987139, 0.001986633, 0.001985842, 0.001985223, 0.001983938, 0.001982694", \
                        "0.001994683, 0.001994353, 0.001994048, 0.001993725, 0.001993426, 0.001992889, 0.001991901, 0.001991458, 0.001989886, 0.001989136, 0.001988182, 0.001987528, 0.001986345, 0.001985322", \
                        "0.001997142, 0.00199682, 0.001996518, 0.001996196, 0.001995896, 0.001995349, 0.001994318, 0.001993495, 0.001992151, 0.001991194, 0.00198999, 0.001989207, 0.001988028, 0.001987119", \
                        "0.001998756, 0.00199845, 0.001998162, 0.001998094, 0.001997558, 0.001997021, 0.001995988, 0.001995149, 0.001993741, 0.00199271, 0.001991364, 0.001990525, 0.001989222, 0.001988325", \
                        "0.002000764, 0.002000491, 0.002000232, 0.001999948, 0.001999678, 0.001999178, 0.001998189, 0.001997363, 0.001995922, 0.001994839, 0.001993302, 0.001992352, 0.001990944, 0.001990024" \
                    );
                }
                receiver_capacitance1_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.001914715, 0.001940996, 0.001962509, 0.001983268, 0.002000198, 0.002025441, 0.00206055, 0.002082054, 0.002108125, 0.002120732, 0.00213429, 0.002140319, 0.002146509, 0.002149181", \
                        "0.001989208, 0.002009378, 0.002026749, 0.00204422, 0.002059026, 0.002082683, 0.002118094, 0.002139232, 0.002164444, 0.002178304, 0.002194348, 0.00220164, 0.002215069, 0.002212514", \
                        "0.002102294, 0.002110147, 0.002117711, 0.002126111, 0.002133858, 0.002147404, 0.002170811, 0.002186172, 0.002206343, 0.002217026, 0.002228541, 0.002234528, 0.002242117, 0.002245486", \
                        "0.002186259, 0.002186246, 0.002187048, 0.002188667, 0.00219071, 0.002195348, 0.002206097, 0.002214817, 0.002228314, 0.002235954, 0.002244833, 0.002248841, 0.002252832, 0.002255844", \
                        "0.002243545, 0.002239207, 0.002236145, 0.002233721, 0.002232216, 0.002230986, 0.0022325, 0.002235785, 0.002243076, 0.00224813, 0.002254258, 0.002257472, 0.002259491, 0.00226078", \
                        "0.002324399, 0.002316036, 0.002309028, 0.002302283, 0.002296589, 0.002288043, 0.002276606, 0.002271396, 0.002268637, 0.002267228, 0.002269215, 0.00226937, 0.002270233, 0.002269716", \
                        "0.002372692, 0.002362897, 0.002354738, 0.002346588, 0.002339632, 0.002328273, 0.002310362, 0.002299716, 0.00228869, 0.002282615, 0.002279035, 0.002277817, 0.002276784, 0.002275867", \
                        "0.002443476, 0.00242851, 0.002416663, 0.002405459, 0.002396349, 0.002382224, 0.002360132, 0.002345395, 0.002323961, 0.002312057, 0.002299063, 0.002293108, 0.002287433, 0.002284875", \
                        "0.002499856, 0.002479298, 0.002463278, 0.002448181, 0.002436002, 0.002417457, 0.00239014, 0.002373379, 0.002349202, 0.002334311, 0.002315257, 0.002305885, 0.002296059, 0.002291717", \
                        "0.002555914, 0.002530552, 0.002510324, 0.002491159, 0.002475648, 0.002452014, 0.002417571, 0.002397236, 0.002369897, 0.002354436, 0.002331021, 0.002318732, 0.002304821, 0.002298451", \
                        "0.002605953, 0.002576457, 0.002552711, 0.002530046, 0.0025116, 0.002483343, 0.002441996, 0.002417728, 0.002386159, 0.002368416, 0.002343996, 0.002329842, 0.002312762, 0.002304589", \
                        "0.002691284, 0.00265604, 0.002627062, 0.002598935, 0.002575736, 0.002539714, 0.002486119, 0.002454371, 0.002413511, 0.002392467, 0.002364037, 0.00234798, 0.002326712, 0.002315647" \
                    );
                }
                receiver_capacitance2_fall ("del_12x14_nor2_1") {
                    values ( \
                        "0.001889147, 0.001891002, 0.001892345, 0.001893488, 0.001894451, 0.001895368, 0.001896478, 0.001896902, 0.001897248, 0.001897367, 0.001897477, 0.001897523, 0.001897566, 0.001897584", \
                        "0.001913789, 0.001909999, 0.001907135, 0.001904251, 0.001901859, 0.001898193, 0.001892744, 0.001889478, 0.001885239, 0.00188303, 0.001880502, 0.001879318, 0.001878218, 0.001877502", \
                        "0.002006925, 0.001986867, 0.001971426, 0.001957255, 0.001946106, 0.001929712, 0.001907196, 0.001894776, 0.001879133, 0.001871301, 0.001862556, 0.001858505, 0.001854213, 0.001852315", \
                        "0.002137784, 0.002099343, 0.002069656, 0.002042312, 0.002020756, 0.001988943, 0.001945096, 0.001921124, 0.001892231, 0.001878261, 0.001862503, 0.001855185, 0.001847459, 0.001844042", \
                        "0.00227475, 0.002217437, 0.002173736, 0.002133551, 0.002101855, 0.002054999, 0.001990227, 0.001953906, 0.001911944, 0.001891157, 0.001868685, 0.001858326, 0.001847173, 0.001842249", \
                        "0.002645347, 0.002547304, 0.002455409, 0.002365741, 0.00230028, 0.002214397, 0.00210152, 0.0020397, 0.00196556, 0.001929358, 0.0018898, 0.001871986, 0.001853767, 0.001845376", \
                        "0.002858042, 0.002802043, 0.002735703, 0.002649548, 0.002561563, 0.002405956, 0.00221672, 0.002127831, 0.002022579, 0.001971183, 0.001914853, 0.001889344, 0.001862947, 0.001851698", \
                        "0.002968517, 0.002962156, 0.002951577, 0.002932433, 0.002905237, 0.002827112, 0.002571319, 0.002355324, 0.002156904, 0.002070529, 0.001976151, 0.001933204, 0.001888375, 0.001868885", \
                        "0.002980703, 0.002980412, 0.002979488, 0.002977061, 0.002972475, 0.002953832, 0.002843404, 0.002659738, 0.002302741, 0.002171325, 0.002038588, 0.001978487, 0.001915549, 0.001888008", \
                        "0.002984827, 0.002985053, 0.002985214, 0.002985245, 0.002984963, 0.002982512, 0.002953518, 0.00287135, 0.002537594, 0.002297323, 0.002110726, 0.002030956, 0.001947422, 0.001910729", \
                        "0.002987009, 0.002987256, 0.002987483, 0.002987719, 0.002987904, 0.002987945, 0.002981884, 0.002952967, 0.002746536, 0.002469107, 0.002183697, 0.002083345, 0.001979415, 0.001933711", \
                        "0.002989353, 0.002989581, 0.002989797, 0.002990036, 0.002990259, 0.002990664, 0.002991172, 0.002988963, 0.002937857, 0.002784276, 0.002353715, 0.002189399, 0.002043345, 0.001979776" \
                    );
                }
                receiver_capacitance2_rise ("del_12x14_nor2_1") {
                    values ( \
                        "0.002264862, 0.002234877, 0.002211051, 0.002188562, 0.002170534, 0.002144138, 0.002108203, 0.002087929, 0.00206389, 0.00205249, 0.00204041, 0.002035102, 0.002029698, 0.002027381", \
                        "0.002489821, 0.002428723, 0.002380278, 0.002334665, 0.002298047, 0.002242974, 0.002165102, 0.002121164, 0.002068342, 0.002042191, 0.00201364, 0.0020008, 0.001987668, 0.001981761", \
                        "0.002849609, 0.002806755, 0.002750901, 0.002675378, 0.002600078, 0.002483649, 0.002333637, 0.002248974, 0.002145102, 0.002093203, 0.002035276, 0.002008603, 0.001980479, 0.001968157", \
                        "0.002804384, 0.00280344, 0.002800314, 0.00279282, 0.002779823, 0.002733438, 0.002549349, 0.002404509, 0.002247689, 0.002169304, 0.002081131, 0.002040023, 0.001996734, 0.001977399", \
                        "0.00275025, 0.00275451, 0.00275745, 0.002759559, 0.002760298, 0.002756768, 0.002704114, 0.002585032, 0.002351105, 0.002247414, 0.00213059, 0.002075627, 0.002017455, 0.001991563", \
                        "0.002672237, 0.002680554, 0.002687516, 0.002694219, 0.00269987, 0.002708315, 0.002718619, 0.002715344, 0.002611429, 0.002437026, 0.002245165, 0.002160325, 0.002068769, 0.002027944", \
                        "0.002625166, 0.002634921, 0.002643039, 0.002651156, 0.002658078, 0.002669369, 0.002687133, 0.002697299, 0.002692638, 0.00261908, 0.002359446, 0.002243815, 0.002121201, 0.002065783", \
                        "0.002555623, 0.002570558, 0.002582374, 0.002593554, 0.00260264, 0.002616715, 0.00263871, 0.002653349, 0.002674503, 0.002683435, 0.00262032, 0.00245057, 0.002239559, 0.002152925", \
                        "0.002500105, 0.002520317, 0.00253631, 0.002551385, 0.002563544, 0.002582047, 0.002609282, 0.002625959, 0.002649997, 0.00266468, 0.002674324, 0.002620252, 0.00235813, 0.002237708", \
                        "0.002444066, 0.002469406, 0.002489611, 0.002508759, 0.002524251, 0.002547848, 0.002582223, 0.002602488, 0.002629712, 0.002645904, 0.002667636, 0.002668302, 0.002516479, 0.002334939", \
                        "0.002394231, 0.002423708, 0.002447434, 0.002470083, 0.002488513, 0.002516736, 0.002558023, 0.002582228, 0.002613694, 0.002631332, 0.002655544, 0.002667794, 0.002616993, 0.002449075", \
                        "0.002309154, 0.002344381, 0.002373343, 0.002401454, 0.002424639, 0.002460631, 0.002514175, 0.002545869, 0.00258664, 0.002608346, 0.00263588, 0.002651758, 0.002665188, 0.002615603" \
                    );
                }
                related_pin : "B";
                rise_transition ("del_12x14_nor2_1") {
                    values ( \
                        "0.0517763, 0.0588755, 0.06596482, 0.07431709, 0.08266413, 0.099345, 0.1386446, 0.1779167, 0.2704941, 0.3630467, 0.581297, 0.7995297, 1.314226, 1.828916", \
                        "0.05175236, 0.05887271, 0.06597868, 0.07434679, 0.08269431, 0.09937915, 0.13868, 0.1779475, 0.2705263, 0.3630781, 0.5813274, 0.7995602, 1.314257, 1.828946", \
                        "0.05140929, 0.05863235, 0.06581906, 0.07424047, 0.08264515, 0.0993816, 0.1387305, 0.1780406, 0.2706097, 0.3631576, 0.5814002, 0.7996315, 1.314327, 1.829016", \
                        "0.05478969, 0.06098409, 0.0673597, 0.07508615, 0.0829633, 0.09915985, 0.1387026, 0.1780399, 0.2706358, 0.3632326, 0.5814834, 0.7997237, 1.314414, 1.8291", \
                        "0.06064564, 0.06618937, 0.07195713, 0.07900046, 0.0862724, 0.1013209, 0.1387338, 0.1779141, 0.2706602, 0.3632425, 0.5815466, 0.7998073, 1.314496, 1.829187", \
                        "0.07646757, 0.08269151, 0.08740139, 0.09324961, 0.09938175, 0.1123144, 0.1454191, 0.1810294, 0.2706155, 0.3632671, 0.5815735, 0.7998661, 1.314691, 1.829388", \
                        "0.08836619, 0.09527091, 0.1018322, 0.1091898, 0.1162174, 0.1277403, 0.1574227, 0.1899987, 0.2738126, 0.3633611, 0.5816018, 0.7998927, 1.314736, 1.829549", \
                        "0.1132794, 0.1216553, 0.1294776, 0.1381552, 0.1463967, 0.161781, 0.194254, 0.2221216, 0.2950712, 0.3756138, 0.5822725, 0.799909, 1.314752, 1.829602", \
                        "0.1345647, 0.1443493, 0.1535074, 0.1635826, 0.173099, 0.1906426, 0.2271661, 0.2594126, 0.3269981, 0.4002192, 0.5927371, 0.8012373, 1.314844, 1.82966", \
                        "0.1558342, 0.1670944, 0.1776633, 0.1893224, 0.2001761, 0.2203239, 0.2615936, 0.2973421, 0.370325, 0.4374, 0.6159132, 0.8129821, 1.314846, 1.829712", \
                        "0.1747442, 0.1873838, 0.19917, 0.2121829, 0.2244252, 0.2468671, 0.2927502, 0.3321745, 0.4115683, 0.4800227, 0.6469817, 0.8337858, 1.317335, 1.829782", \
                        "0.2083707, 0.2230921, 0.2369176, 0.2522748, 0.2667377, 0.2934592, 0.3479027, 0.3943002, 0.4860632, 0.5639312, 0.7241459, 0.8937558, 1.343571, 1.833499" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
