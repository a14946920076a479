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
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (13 and 48 of 288), 11 x 13 (2 and 14 of 960), 16 x 19 (0 and 0 of 2160) */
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
                        "0.008764737, 0.009330138, 0.009881891, 0.01158469, 0.01240138, 0.0132018, 0.0157043, 0.01813572, 0.02052864, 0.02289969, 0.03049012, 0.03803428, 0.0530727, 0.07728023, 0.1014699, 0.1498311, 0.2278112, 0.3057846, 0.4617267", \
                        "0.0114802, 0.01243071, 0.01329877, 0.01570514, 0.01674804, 0.01771254, 0.02039391, 0.02284817, 0.02526676, 0.02766093, 0.03529099, 0.0428489, 0.05790396, 0.08213877, 0.1063421, 0.1547172, 0.2327074, 0.3106854, 0.4666322", \
                        "0.01320312, 0.0144488, 0.01558689, 0.01875057, 0.02012505, 0.02139885, 0.02500555, 0.02808706, 0.03081752, 0.03326955, 0.04091004, 0.04848657, 0.06354907, 0.08775538, 0.1119703, 0.160356, 0.2383552, 0.3163371, 0.472288", \
                        "0.01426808, 0.01576229, 0.01712722, 0.02091961, 0.02256835, 0.02409733, 0.02843435, 0.032138, 0.03542018, 0.0383926, 0.04659824, 0.0541693, 0.06923972, 0.09344378, 0.1176094, 0.1660025, 0.2440082, 0.3219927, 0.4779465", \
                        "0.01540564, 0.01738282, 0.01918637, 0.02418978, 0.02636195, 0.02837754, 0.03409674, 0.03898679, 0.04331735, 0.04723636, 0.05803258, 0.06704385, 0.08244947, 0.1066382, 0.1307972, 0.1790718, 0.2570576, 0.3350429, 0.4909982", \
                        "0.0154956, 0.01788121, 0.02005397, 0.02607889, 0.02869324, 0.03111824, 0.03799451, 0.04387253, 0.04907639, 0.05378798, 0.06675183, 0.07754741, 0.09548236, 0.1199151, 0.1440524, 0.1923156, 0.270126, 0.348113, 0.5040598", \
                        "0.01364015, 0.01680794, 0.01969021, 0.02767783, 0.03114418, 0.03435545, 0.04345818, 0.05123278, 0.05811198, 0.06433672, 0.08144758, 0.09566141, 0.1191849, 0.1495427, 0.1747988, 0.2229477, 0.3006822, 0.378422, 0.5342189", \
                        "0.01018618, 0.01400319, 0.01748069, 0.02710481, 0.03128081, 0.03515079, 0.04612223, 0.05548574, 0.06376815, 0.07126281, 0.09184586, 0.1089276, 0.1371487, 0.1734674, 0.2034808, 0.2537655, 0.3313669, 0.4090604, 0.5645258", \
                        "0.005078026, 0.009547135, 0.01361465, 0.02487811, 0.02976428, 0.03429623, 0.04713919, 0.05810926, 0.0678127, 0.0765835, 0.1006804, 0.1206635, 0.153626, 0.195976, 0.2308863, 0.288505, 0.3668551, 0.4444467, 0.5998351", \
                        "-0.0008042215, 0.004235434, 0.008826379, 0.02154061, 0.02706292, 0.03218003, 0.04669009, 0.05909045, 0.07006427, 0.07998422, 0.107228, 0.1298084, 0.1670499, 0.2148111, 0.2541336, 0.3188777, 0.4024885, 0.4799448, 0.6352127", \
                        "-0.007218884, -0.001665389, 0.003392618, 0.01741981, 0.02351701, 0.02916354, 0.0451976, 0.05889623, 0.07102636, 0.08199484, 0.1121242, 0.1370938, 0.178247, 0.2309956, 0.2743682, 0.3456754, 0.4373347, 0.5155486, 0.6706475", \
                        "-0.01402484, -0.008002898, -0.002516945, 0.01271339, 0.01932947, 0.02547267, 0.04289973, 0.05781042, 0.07100591, 0.08294577, 0.1157577, 0.1429546, 0.1877432, 0.2451457, 0.2922793, 0.369707, 0.4690858, 0.5512431, 0.7061486", \
                        "-0.0307571, -0.02380033, -0.01744227, 0.0002333937, 0.007931317, 0.01508382, 0.03539818, 0.05279354, 0.06822109, 0.08217447, 0.1205609, 0.152395, 0.2048376, 0.2719489, 0.3270111, 0.4172825, 0.5328378, 0.6279881, 0.7882213", \
                        "-0.04849463, -0.04073251, -0.03363696, -0.0138356, -0.00519716, 0.0028388, 0.02567937, 0.04527961, 0.06266004, 0.07840932, 0.121752, 0.1577228, 0.2170046, 0.2928579, 0.3550594, 0.4568809, 0.586965, 0.6939405, 0.8702325", \
                        "-0.06691508, -0.05845127, -0.05070053, -0.02901786, -0.01953856, -0.01072161, 0.01440305, 0.03598069, 0.05514532, 0.07251294, 0.1203606, 0.1600996, 0.2256401, 0.309497, 0.3782234, 0.4906779, 0.6341711, 0.7519475, 0.9457941", \
                        "-0.0858311, -0.07674624, -0.06840592, -0.0450261, -0.0347799, -0.02525447, 0.001953494, 0.02533801, 0.04612623, 0.06499331, 0.1169891, 0.1602098, 0.2315468, 0.3228583, 0.3976852, 0.5200095, 0.676002, 0.8038742, 1.014031" \
                    );
                }
                cell_rise ("del_16x19_inv_4") {
                    values ( \
                        "0.01386171, 0.01512652, 0.01636644, 0.02023777, 0.02211568, 0.02396554, 0.02979012, 0.03546252, 0.04104157, 0.04655851, 0.06412152, 0.08151064, 0.1160881, 0.1716522, 0.2271315, 0.3380036, 0.5167373, 0.6954387, 1.052815", \
                        "0.01990065, 0.02103087, 0.02216023, 0.02577863, 0.0275734, 0.02935745, 0.03505432, 0.04067778, 0.04624877, 0.05177875, 0.06944423, 0.08693466, 0.1216588, 0.1773588, 0.2329153, 0.3438703, 0.5226654, 0.7013975, 1.058804", \
                        "0.02537605, 0.02705685, 0.02858641, 0.03271423, 0.03444219, 0.03617351, 0.04174399, 0.04729103, 0.05281028, 0.0583124, 0.0759269, 0.09341215, 0.1282076, 0.1840026, 0.2396202, 0.350651, 0.5295077, 0.7082716, 1.065711", \
                        "0.02990201, 0.03191777, 0.0337466, 0.03879803, 0.04099133, 0.0430292, 0.0486695, 0.05414692, 0.05962068, 0.06508282, 0.08263774, 0.1001001, 0.1348577, 0.1907038, 0.2463632, 0.3574519, 0.5363593, 0.7151505, 1.07262", \
                        "0.03862386, 0.04130894, 0.04373936, 0.05042306, 0.05330739, 0.05597848, 0.06354143, 0.07002658, 0.07570101, 0.08109533, 0.09849457, 0.1158819, 0.1505671, 0.2063178, 0.2620218, 0.3731911, 0.5521812, 0.7310292, 1.088557", \
                        "0.04594692, 0.04920414, 0.05215209, 0.06024854, 0.06373633, 0.0669598, 0.07606614, 0.08383045, 0.09070987, 0.09696109, 0.1146234, 0.1319274, 0.1665284, 0.2222154, 0.2778037, 0.3890035, 0.5680461, 0.7469317, 1.104507", \
                        "0.0601711, 0.06448225, 0.06840152, 0.07920246, 0.08386396, 0.08816929, 0.1003115, 0.1106237, 0.1197189, 0.1279355, 0.150521, 0.1693617, 0.2037559, 0.2592789, 0.3148112, 0.4257032, 0.6047475, 0.7836632, 1.141318", \
                        "0.07252226, 0.07764295, 0.08231567, 0.09527879, 0.1008979, 0.1061026, 0.1207948, 0.1332811, 0.1442818, 0.1542002, 0.1813756, 0.2039048, 0.2413118, 0.2966568, 0.3520877, 0.4629225, 0.6415838, 0.8205212, 1.178196", \
                        "0.08558557, 0.09144773, 0.0968224, 0.1118268, 0.1183704, 0.1244407, 0.141652, 0.1563173, 0.1692495, 0.180909, 0.2128027, 0.2391586, 0.282656, 0.3399478, 0.3952336, 0.505963, 0.6845155, 0.8630733, 1.220758", \
                        "0.09789279, 0.1043715, 0.11033, 0.1270459, 0.1343695, 0.1411856, 0.1605749, 0.1771544, 0.1918038, 0.2050304, 0.2411846, 0.271032, 0.3201112, 0.3832322, 0.4385559, 0.5491514, 0.7276169, 0.9060603, 1.263316", \
                        "0.1096946, 0.1167091, 0.1231652, 0.1413662, 0.1493727, 0.156834, 0.1781479, 0.1964357, 0.2126322, 0.2272725, 0.2673437, 0.3004134, 0.3547077, 0.4242551, 0.4819769, 0.5924273, 0.7707274, 0.9491445, 1.305999", \
                        "0.1211277, 0.1286124, 0.1355172, 0.1550374, 0.1636442, 0.1716825, 0.1947143, 0.2145586, 0.2321584, 0.2481046, 0.2917988, 0.3278641, 0.3870478, 0.4626665, 0.5249558, 0.6357761, 0.8139881, 0.9923091, 1.348971", \
                        "0.1464973, 0.1549152, 0.1627036, 0.1848169, 0.1946178, 0.2037933, 0.2302303, 0.2531601, 0.2736158, 0.2921846, 0.3433434, 0.3856972, 0.4551869, 0.5437091, 0.6162527, 0.7358836, 0.9137626, 1.09196, 1.448464", \
                        "0.1709369, 0.1801354, 0.1886576, 0.2129358, 0.2237413, 0.2338812, 0.2631683, 0.2887002, 0.3115762, 0.3324102, 0.3900689, 0.4379761, 0.5167249, 0.6169812, 0.6989309, 0.8332124, 1.013805, 1.191766, 1.548156", \
                        "0.1947457, 0.2046077, 0.2137684, 0.2399412, 0.2516066, 0.2625726, 0.2943531, 0.3221556, 0.347137, 0.3699584, 0.4333705, 0.4862891, 0.573477, 0.684556, 0.7752153, 0.9233605, 1.113984, 1.291809, 1.647911", \
                        "0.218099, 0.228549, 0.2382704, 0.2661156, 0.2785583, 0.290267, 0.3242539, 0.3540747, 0.3809351, 0.4055393, 0.474142, 0.5315918, 0.6265321, 0.747685, 0.8465389, 1.007768, 1.21352, 1.391961, 1.7478" \
                    );
                }
                fall_transition ("del_16x19_inv_4") {
                    values ( \
                        "0.003136815, 0.003618724, 0.004127285, 0.005958981, 0.006906881, 0.00785514, 0.01091755, 0.01397471, 0.01703593, 0.02009693, 0.02995417, 0.03981108, 0.05952735, 0.09132413, 0.1231226, 0.1867182, 0.2892839, 0.3918486, 0.5969786", \
                        "0.005308001, 0.00593226, 0.006503207, 0.008083903, 0.008713334, 0.009395335, 0.01183203, 0.01449412, 0.01729294, 0.02018823, 0.02996535, 0.03983176, 0.0595582, 0.09135321, 0.1231472, 0.1867405, 0.2893055, 0.3918704, 0.5970005", \
                        "0.007324323, 0.008115925, 0.008834416, 0.01085489, 0.01174423, 0.01258184, 0.01499751, 0.01710733, 0.01944591, 0.02193506, 0.03064554, 0.03997274, 0.05955811, 0.09139632, 0.1231876, 0.1867763, 0.2893359, 0.3918955, 0.597027", \
                        "0.009172953, 0.0101166, 0.01096968, 0.0133352, 0.01436953, 0.01533657, 0.01813085, 0.02058676, 0.02276162, 0.02489572, 0.03265025, 0.0412427, 0.05974447, 0.09140345, 0.1232102, 0.1868136, 0.2893702, 0.3919303, 0.5970551", \
                        "0.01296972, 0.01421978, 0.01534527, 0.01841646, 0.0197493, 0.02098156, 0.02449595, 0.02755572, 0.03031261, 0.03284893, 0.04000048, 0.04708396, 0.06322011, 0.09222207, 0.1232304, 0.1868992, 0.2894472, 0.3919918, 0.5971173", \
                        "0.01634362, 0.01786663, 0.01922734, 0.02292435, 0.0245143, 0.02597799, 0.03013476, 0.03371139, 0.03691965, 0.0398621, 0.04812985, 0.05524863, 0.06935725, 0.09580285, 0.1248326, 0.1868783, 0.2895179, 0.3920674, 0.5971833", \
                        "0.02325981, 0.02529797, 0.02711428, 0.0320313, 0.03413137, 0.03606108, 0.04148597, 0.04611725, 0.05022566, 0.05396033, 0.06436685, 0.07323226, 0.08834018, 0.1103444, 0.1353618, 0.1911006, 0.2896105, 0.3922476, 0.5973459", \
                        "0.02951258, 0.03195882, 0.03415669, 0.04008806, 0.04261299, 0.04493675, 0.05145045, 0.05698722, 0.06187035, 0.06630151, 0.0785677, 0.08889595, 0.1064107, 0.1297883, 0.1515333, 0.2017869, 0.2936021, 0.3925155, 0.5975474", \
                        "0.03623077, 0.0390895, 0.04164431, 0.04858249, 0.05154201, 0.05425466, 0.06188695, 0.06833736, 0.07402553, 0.07916089, 0.09332643, 0.105205, 0.125186, 0.1516267, 0.1741883, 0.2190079, 0.3038524, 0.3972327, 0.5975154", \
                        "0.04260781, 0.04581573, 0.04869427, 0.05651844, 0.05985862, 0.06292886, 0.07153967, 0.07882267, 0.08523762, 0.09102756, 0.1069235, 0.12022, 0.1424532, 0.171685, 0.1964996, 0.2398211, 0.3183226, 0.4064636, 0.5990056", \
                        "0.04873497, 0.0522561, 0.05542518, 0.06403874, 0.06772754, 0.07112308, 0.08063782, 0.08867725, 0.09576086, 0.1021353, 0.1196585, 0.1342511, 0.1585552, 0.1904218, 0.2173157, 0.2629707, 0.3358678, 0.4193838, 0.6043894", \
                        "0.05467132, 0.05847244, 0.06189659, 0.07125271, 0.0752597, 0.07894302, 0.08929867, 0.09805387, 0.1057491, 0.1126903, 0.1317113, 0.1475121, 0.1737893, 0.2081099, 0.2369501, 0.2857621, 0.3556989, 0.4349021, 0.612782", \
                        "0.06780909, 0.07216928, 0.07610588, 0.08696823, 0.09163268, 0.09591981, 0.1080251, 0.1182603, 0.1272582, 0.1353595, 0.1575454, 0.1759352, 0.2064017, 0.2458848, 0.2788891, 0.3343113, 0.4079692, 0.4784296, 0.6414666", \
                        "0.08042278, 0.0852233, 0.08963231, 0.101771, 0.1070186, 0.1118505, 0.1254914, 0.1370538, 0.1472273, 0.1563837, 0.1814174, 0.2021585, 0.2363856, 0.2805873, 0.3173077, 0.3789128, 0.4600473, 0.5293394, 0.6792471", \
                        "0.0926941, 0.09787507, 0.1026569, 0.1159317, 0.1216941, 0.1270222, 0.1420461, 0.1548232, 0.1660471, 0.1761791, 0.2038652, 0.2267477, 0.2644275, 0.3130209, 0.3533123, 0.4204456, 0.5086185, 0.5831703, 0.7235238", \
                        "0.1047217, 0.1102156, 0.1153219, 0.1296102, 0.135825, 0.1416044, 0.1579232, 0.1717869, 0.1840029, 0.1950595, 0.2251634, 0.2500624, 0.2910343, 0.3436475, 0.3872111, 0.4596385, 0.5543581, 0.6341015, 0.7733579" \
                    );
                }
                receiver_capacitance1_fall ("del_16x19_inv_4") {
                    values ( \
                        "0.006069014, 0.006086379, 0.006102146, 0.006144438, 0.006162388, 0.006198767, 0.006226375, 0.00626387, 0.006292701, 0.006315361, 0.006363344, 0.006391016, 0.006421347, 0.006444174, 0.006468264, 0.006467137, 0.006475172, 0.006479042, 0.006482817", \
                        "0.006309408, 0.006316778, 0.006323427, 0.006340784, 0.006347735, 0.006353835, 0.006369412, 0.006380743, 0.006389425, 0.006395831, 0.006420833, 0.006438693, 0.006460625, 0.006478952, 0.006488803, 0.006499119, 0.006506607, 0.006510296, 0.006513948", \
                        "0.006402201, 0.00640793, 0.006409688, 0.006419406, 0.006423423, 0.006426989, 0.006435827, 0.006442185, 0.006446935, 0.006450608, 0.00645731, 0.006462461, 0.006477954, 0.006492247, 0.00650048, 0.006509531, 0.006516385, 0.00651985, 0.006523337", \
                        "0.006449167, 0.006451426, 0.006453568, 0.006459546, 0.00646212, 0.006464455, 0.006470233, 0.006474456, 0.006477616, 0.00648004, 0.00648405, 0.006485131, 0.006488457, 0.006499748, 0.006506655, 0.006514602, 0.006520868, 0.006524117, 0.006527443", \
                        "0.00650373, 0.006504186, 0.006504673, 0.006506326, 0.00650713, 0.0065079, 0.00651012, 0.006511922, 0.006513365, 0.006514499, 0.006516125, 0.006516358, 0.006514696, 0.006510194, 0.006514881, 0.0065208, 0.006525895, 0.006528691, 0.006531664", \
                        "0.006531137, 0.006530853, 0.006530648, 0.006530434, 0.006530439, 0.006530486, 0.006530992, 0.006531555, 0.006532088, 0.006532773, 0.00653295, 0.006532718, 0.006531123, 0.006525706, 0.006520014, 0.006524449, 0.006528587, 0.006530987, 0.006533638", \
                        "0.006562703, 0.006561823, 0.006561042, 0.006559169, 0.006558432, 0.006557791, 0.006556365, 0.006555383, 0.006554655, 0.006554086, 0.006552808, 0.006557896, 0.006550018, 0.006545968, 0.006541719, 0.00653237, 0.006532301, 0.006533963, 0.006535974", \
                        "0.006578277, 0.006577271, 0.006576331, 0.006575174, 0.006572931, 0.006572039, 0.00656986, 0.006568222, 0.006566927, 0.006565864, 0.006563669, 0.006562189, 0.006560044, 0.006556348, 0.006552863, 0.006545838, 0.006534743, 0.006535851, 0.006537338", \
                        "0.006589749, 0.006588705, 0.006587756, 0.006585107, 0.006583966, 0.006582923, 0.006580154, 0.006577945, 0.006576177, 0.006577042, 0.006571848, 0.006569833, 0.006567038, 0.006563452, 0.006560421, 0.006554898, 0.00654526, 0.006537494, 0.006539354", \
                        "0.006598136, 0.00659705, 0.006596046, 0.006593267, 0.006592076, 0.006590947, 0.006588003, 0.006585596, 0.006583574, 0.006581859, 0.00657796, 0.006575354, 0.006572027, 0.006568399, 0.00656559, 0.006560798, 0.006552723, 0.006544885, 0.006546149", \
                        "0.006604176, 0.006603123, 0.00660214, 0.006599352, 0.006598121, 0.006596984, 0.00659392, 0.006591412, 0.006589277, 0.006587441, 0.006583213, 0.006580238, 0.00657604, 0.006572174, 0.006569435, 0.006565104, 0.006557896, 0.006551103, 0.006551041", \
                        "0.006608722, 0.00660771, 0.006606759, 0.006604023, 0.006602808, 0.006601667, 0.006599429, 0.006596009, 0.006593982, 0.006591902, 0.006587451, 0.006584259, 0.006579823, 0.006575455, 0.00657256, 0.006568422, 0.006561855, 0.006555806, 0.006555121", \
                        "0.006615938, 0.006615027, 0.006614162, 0.006611641, 0.006610499, 0.006609424, 0.006606435, 0.006603887, 0.006601672, 0.006600117, 0.006595574, 0.00659149, 0.006586496, 0.006581629, 0.006578315, 0.006573769, 0.006567856, 0.006562922, 0.006562125", \
                        "0.006620552, 0.00661973, 0.006618944, 0.006616631, 0.006615573, 0.006614568, 0.006611734, 0.006609279, 0.006607113, 0.006605178, 0.006600393, 0.006596758, 0.006591459, 0.006586222, 0.006582679, 0.006577868, 0.006572256, 0.006567798, 0.006566735", \
                        "0.006623766, 0.006623019, 0.006622301, 0.006620172, 0.006619189, 0.006618253, 0.00661558, 0.006613235, 0.006611145, 0.006609261, 0.00660451, 0.006600832, 0.006595366, 0.006589892, 0.006586167, 0.006581136, 0.006575684, 0.006571591, 0.006570151", \
                        "0.006626138, 0.006625453, 0.006624792, 0.006622824, 0.006621909, 0.006621801, 0.006618512, 0.006616277, 0.006614269, 0.006612445, 0.006608285, 0.006604112, 0.006598568, 0.006592934, 0.006589067, 0.006583838, 0.006578444, 0.006574537, 0.006572915" \
                    );
                }
                receiver_capacitance1_rise ("del_16x19_inv_4") {
                    values ( \
                        "0.006075423, 0.006170596, 0.006259758, 0.006508752, 0.006602063, 0.006687747, 0.006896382, 0.007034984, 0.007131346, 0.007200409, 0.007338802, 0.007410341, 0.007481619, 0.007530447, 0.007566274, 0.007575462, 0.00759025, 0.007597195, 0.00760386", \
                        "0.006792518, 0.006818147, 0.006845209, 0.006934436, 0.006977179, 0.007017536, 0.007128867, 0.007214122, 0.007279205, 0.007329492, 0.007430608, 0.007483411, 0.007537821, 0.007581138, 0.007601963, 0.007622126, 0.007635793, 0.007642243, 0.00764845", \
                        "0.007196284, 0.007197027, 0.007200497, 0.007222785, 0.007237334, 0.007252822, 0.007303295, 0.007348803, 0.007387379, 0.007419481, 0.00749045, 0.007531668, 0.00757394, 0.007600638, 0.007618848, 0.007636843, 0.007649245, 0.007655156, 0.007660879", \
                        "0.007445002, 0.007432051, 0.007423133, 0.007411242, 0.007412868, 0.007413298, 0.007428893, 0.007449244, 0.007472472, 0.007488413, 0.007535028, 0.00756836, 0.007599281, 0.007620841, 0.007628522, 0.007644417, 0.007655591, 0.007660979, 0.007666236", \
                        "0.007774278, 0.007747083, 0.007726532, 0.007676018, 0.007658916, 0.007645747, 0.007620181, 0.00760889, 0.007607064, 0.007604239, 0.007612242, 0.007622685, 0.007638816, 0.007651945, 0.007657144, 0.007657335, 0.007663763, 0.007667988, 0.007672201", \
                        "0.007952216, 0.00792035, 0.007893816, 0.007829057, 0.007805134, 0.007785614, 0.007737226, 0.007711656, 0.007695455, 0.007684842, 0.007669901, 0.00766673, 0.007668765, 0.007673237, 0.00767552, 0.007675134, 0.007669296, 0.007672402, 0.007675601", \
                        "0.008220125, 0.008162451, 0.00812023, 0.008035082, 0.008006845, 0.007983337, 0.007925619, 0.007883752, 0.00785143, 0.007826062, 0.007775064, 0.00774809, 0.007722474, 0.007709669, 0.00770488, 0.007699815, 0.007692545, 0.007685266, 0.007681216", \
                        "0.008436033, 0.008350305, 0.008287483, 0.00816349, 0.008124859, 0.008094486, 0.008027469, 0.007983356, 0.007949644, 0.007922149, 0.007859359, 0.007820551, 0.007777422, 0.007746842, 0.007732599, 0.007719242, 0.007708772, 0.007704652, 0.007688039", \
                        "0.008649284, 0.008538439, 0.008455972, 0.008291073, 0.008239564, 0.008199297, 0.008112801, 0.00805989, 0.008022634, 0.007993798, 0.007928339, 0.007884331, 0.007829553, 0.007785559, 0.007763204, 0.007741291, 0.007725124, 0.007715694, 0.007702511", \
                        "0.008831753, 0.00870294, 0.008605263, 0.008406105, 0.008343073, 0.008293624, 0.008187411, 0.00812335, 0.008079596, 0.008047051, 0.00797789, 0.007932498, 0.007872414, 0.007819326, 0.007790517, 0.007761017, 0.007739326, 0.007728077, 0.007713929", \
                        "0.008988515, 0.008847721, 0.008738741, 0.008511514, 0.008438433, 0.008381142, 0.008256278, 0.008181131, 0.008130197, 0.008092891, 0.008017021, 0.007970057, 0.007907826, 0.007849012, 0.007815335, 0.007779216, 0.007752624, 0.007738761, 0.007723245", \
                        "0.009123643, 0.008975586, 0.008858604, 0.008608835, 0.008527079, 0.008462186, 0.008320986, 0.008235317, 0.00817728, 0.008134978, 0.008050751, 0.008001089, 0.007937297, 0.007875313, 0.007837824, 0.007796272, 0.007764975, 0.007748919, 0.007731289", \
                        "0.009370105, 0.009217993, 0.009091888, 0.008807513, 0.008710354, 0.008631978, 0.00845806, 0.008350689, 0.008277435, 0.008224, 0.008118966, 0.008060125, 0.007990713, 0.007925097, 0.007882682, 0.00783175, 0.007791087, 0.007769846, 0.007747323", \
                        "0.009548592, 0.009403551, 0.009277271, 0.008976316, 0.008869089, 0.008781096, 0.008581543, 0.008455826, 0.008369159, 0.008305587, 0.008180327, 0.008110984, 0.008032698, 0.007963711, 0.0079192, 0.007862656, 0.007814729, 0.007788912, 0.00776153", \
                        "0.009676495, 0.009547254, 0.009425824, 0.009120759, 0.009007497, 0.008913007, 0.008693877, 0.008554072, 0.008454406, 0.008381732, 0.008237621, 0.008157823, 0.008069297, 0.007995329, 0.007949375, 0.007889678, 0.007836321, 0.007806606, 0.007774687", \
                        "0.009746354, 0.009659725, 0.009546258, 0.009245061, 0.009128796, 0.009030217, 0.008796604, 0.008644072, 0.008534225, 0.008454265, 0.008291905, 0.008202064, 0.008102963, 0.008022715, 0.007975015, 0.007913381, 0.007856136, 0.007823137, 0.007787067" \
                    );
                }
                receiver_capacitance2_fall ("del_16x19_inv_4") {
                    values ( \
                        "0.007272483, 0.007242941, 0.007221831, 0.007180835, 0.007167357, 0.007156917, 0.007131187, 0.007114003, 0.007101501, 0.007091991, 0.007072623, 0.007061872, 0.007050461, 0.007042139, 0.007038744, 0.00703401, 0.007031216, 0.007029876, 0.007028571", \
                        "0.008075596, 0.007911934, 0.007793734, 0.007568116, 0.007500932, 0.007449613, 0.007343447, 0.007282336, 0.007242159, 0.007213749, 0.007157802, 0.007127961, 0.007096498, 0.007073434, 0.007061988, 0.00705061, 0.007042698, 0.007038901, 0.007035206", \
                        "0.008869951, 0.008619462, 0.008420402, 0.008021674, 0.007897223, 0.007800842, 0.007599192, 0.007482917, 0.007407184, 0.0073538, 0.007253996, 0.00720207, 0.007147362, 0.007107495, 0.007087706, 0.007067962, 0.007054172, 0.007047525, 0.007041032", \
                        "0.009383915, 0.00920379, 0.009002103, 0.008442037, 0.008269334, 0.008136102, 0.007851587, 0.007684098, 0.007574025, 0.007496195, 0.007350659, 0.007275699, 0.007197883, 0.007141044, 0.007112898, 0.007084848, 0.007065247, 0.007055791, 0.007046544", \
                        "0.009735781, 0.009702275, 0.009650855, 0.009352616, 0.009146508, 0.008929984, 0.008398204, 0.008125522, 0.007946539, 0.007817864, 0.007572779, 0.007444726, 0.007312863, 0.007218052, 0.007170626, 0.007123427, 0.007090468, 0.007074569, 0.007059019", \
                        "0.009789411, 0.009784781, 0.009776036, 0.009697347, 0.009617972, 0.009509554, 0.009026848, 0.008568946, 0.008296845, 0.008121974, 0.007788875, 0.007611595, 0.007426959, 0.007293773, 0.007228049, 0.007161805, 0.007115536, 0.007093216, 0.007071384", \
                        "0.009812058, 0.009812534, 0.009812848, 0.009811582, 0.009807833, 0.009799864, 0.009721365, 0.009528882, 0.009236598, 0.008911579, 0.008257335, 0.007978875, 0.007684061, 0.007465836, 0.007357155, 0.007249383, 0.007172859, 0.007135844, 0.00709961", \
                        "0.009818163, 0.009818899, 0.009819575, 0.009821258, 0.009821771, 0.009821899, 0.009815108, 0.009779879, 0.009691433, 0.00953864, 0.008813011, 0.008328501, 0.007929616, 0.007634089, 0.007484656, 0.007334695, 0.007229735, 0.00717821, 0.007127694", \
                        "0.009820062, 0.009820912, 0.009821667, 0.009823822, 0.009824718, 0.0098255, 0.009827125, 0.009824575, 0.009809644, 0.009770553, 0.009404358, 0.008833687, 0.00819952, 0.007821733, 0.007628517, 0.007432129, 0.007293701, 0.007226644, 0.00715987", \
                        "0.009819711, 0.009820639, 0.009821486, 0.009823856, 0.009824846, 0.009825771, 0.009828176, 0.00982966, 0.009828634, 0.009821137, 0.009683432, 0.009311862, 0.008489658, 0.008002382, 0.007768633, 0.007528392, 0.007357118, 0.007273944, 0.007191951", \
                        "0.009819032, 0.009819949, 0.009820798, 0.009823219, 0.00982427, 0.009825232, 0.009827856, 0.009829903, 0.009831236, 0.009830885, 0.009786193, 0.009593851, 0.008855309, 0.008177705, 0.0079048, 0.007623048, 0.007420207, 0.00732105, 0.007223638", \
                        "0.009818328, 0.009819219, 0.009820052, 0.00982245, 0.009823498, 0.009824477, 0.009827175, 0.009829364, 0.00983113, 0.009832323, 0.00982044, 0.00973175, 0.009197666, 0.008357471, 0.008037204, 0.007716047, 0.007482663, 0.00736791, 0.007254981", \
                        "0.009816821, 0.009817628, 0.009818395, 0.009820643, 0.009821655, 0.009822594, 0.009825271, 0.009827523, 0.00982944, 0.009831093, 0.009834152, 0.00982381, 0.009647385, 0.008889883, 0.008339901, 0.007923466, 0.007624085, 0.007474745, 0.007326186", \
                        "0.009815645, 0.009816384, 0.00981708, 0.009819155, 0.009820102, 0.009820995, 0.009823549, 0.009825749, 0.009827657, 0.009829334, 0.009833537, 0.00983494, 0.009789747, 0.009364545, 0.008721336, 0.008122572, 0.007761473, 0.007579573, 0.007396867", \
                        "0.009814819, 0.009815486, 0.009816129, 0.009818037, 0.00981892, 0.00981975, 0.00982218, 0.009824287, 0.009826145, 0.009827796, 0.009832085, 0.009835092, 0.0098271, 0.009630189, 0.009130811, 0.008322932, 0.007895067, 0.007682271, 0.007466851", \
                        "0.009814082, 0.009814692, 0.009815284, 0.009817054, 0.009817871, 0.009818648, 0.009820949, 0.009822954, 0.009824747, 0.009826355, 0.009830599, 0.009833822, 0.009835462, 0.009753562, 0.009433649, 0.008558835, 0.008024996, 0.007782861, 0.007535841" \
                    );
                }
                receiver_capacitance2_rise ("del_16x19_inv_4") {
                    values ( \
                        "0.008591293, 0.008322546, 0.008115082, 0.007666583, 0.007513994, 0.007390074, 0.007111742, 0.006939512, 0.006823465, 0.006741406, 0.006586534, 0.006508778, 0.006432382, 0.006380635, 0.006357104, 0.006333328, 0.006317858, 0.00631061, 0.006303664", \
                        "0.009500647, 0.009404864, 0.009259395, 0.008575603, 0.008280667, 0.008067138, 0.00761986, 0.007347492, 0.007163435, 0.007030941, 0.006779755, 0.00665061, 0.00651985, 0.006427153, 0.006382701, 0.006339579, 0.006310215, 0.006296294, 0.006282838", \
                        "0.009186353, 0.009184415, 0.009177804, 0.009100807, 0.00900964, 0.008875405, 0.008275008, 0.0078211, 0.00755972, 0.007374931, 0.007020788, 0.006834571, 0.006643353, 0.006508164, 0.006441106, 0.006375335, 0.006330143, 0.0063086, 0.006287708", \
                        "0.008957222, 0.008969949, 0.008978609, 0.008987286, 0.008980528, 0.008962764, 0.008784632, 0.008414376, 0.008006716, 0.007720759, 0.007259867, 0.007020209, 0.006770657, 0.006591643, 0.006504324, 0.006416296, 0.00635543, 0.006326307, 0.006298003", \
                        "0.008647011, 0.008674088, 0.008694514, 0.008744691, 0.008761596, 0.008774522, 0.008796777, 0.008786055, 0.008718624, 0.008575819, 0.007857389, 0.007439778, 0.007062744, 0.006786803, 0.006649791, 0.006514542, 0.006418599, 0.006372205, 0.00632694", \
                        "0.008477237, 0.008509005, 0.008535445, 0.008599958, 0.008623751, 0.00864313, 0.00869114, 0.008715595, 0.008726275, 0.008718163, 0.008465056, 0.007949334, 0.007347809, 0.006980299, 0.006796114, 0.006611774, 0.006483439, 0.006420074, 0.006358049", \
                        "0.008217508, 0.00827511, 0.008317271, 0.008402234, 0.008430378, 0.008453789, 0.008511274, 0.008552906, 0.008584971, 0.008610002, 0.008652791, 0.00861337, 0.008149819, 0.007415841, 0.007126021, 0.006835682, 0.006629784, 0.006530167, 0.006431283", \
                        "0.008005161, 0.008090829, 0.008153589, 0.008277424, 0.008315965, 0.008346251, 0.008413079, 0.008456987, 0.00849049, 0.008517764, 0.008579944, 0.008614225, 0.008553761, 0.007954892, 0.007447354, 0.007052696, 0.006774303, 0.006637782, 0.006504526", \
                        "0.007794151, 0.007904939, 0.007987351, 0.0081521, 0.008203536, 0.008243728, 0.008330057, 0.008382792, 0.008419871, 0.008448522, 0.008513604, 0.008557086, 0.008599193, 0.008419499, 0.007918697, 0.007293623, 0.006935959, 0.006759805, 0.006585331", \
                        "0.007613054, 0.007741815, 0.00783944, 0.008038455, 0.008101424, 0.008150802, 0.008256861, 0.008320756, 0.008364348, 0.008396725, 0.008465557, 0.008510599, 0.00856875, 0.008561906, 0.008313797, 0.007554419, 0.007094498, 0.006879688, 0.006665543", \
                        "0.007457216, 0.007597954, 0.00770688, 0.007933976, 0.00800699, 0.008064565, 0.008188929, 0.008263929, 0.008314706, 0.008351857, 0.008427424, 0.008474072, 0.008535535, 0.008579546, 0.008498338, 0.007882894, 0.007250441, 0.006998107, 0.006745435", \
                        "0.007322759, 0.007470761, 0.007587692, 0.007837327, 0.007919015, 0.00798385, 0.008124903, 0.008210432, 0.00826832, 0.008310475, 0.008394418, 0.008443784, 0.008506959, 0.008565124, 0.008559766, 0.008176346, 0.007410087, 0.007114473, 0.006824799", \
                        "0.007077275, 0.007229336, 0.007355391, 0.007639644, 0.007736743, 0.007815062, 0.007988858, 0.008096102, 0.008169225, 0.008222531, 0.00832732, 0.008385908, 0.008454801, 0.008519811, 0.008558145, 0.008500649, 0.007875456, 0.007382798, 0.007004361", \
                        "0.006899384, 0.007044372, 0.007170604, 0.007471445, 0.007578618, 0.007666559, 0.007865994, 0.007991592, 0.008078144, 0.008141595, 0.008266631, 0.008335744, 0.008413564, 0.008482097, 0.008525885, 0.008559575, 0.008276448, 0.007709905, 0.007180202", \
                        "0.006771952, 0.006901138, 0.007022517, 0.007327474, 0.007440686, 0.007535127, 0.00775414, 0.007895113, 0.007993391, 0.008065955, 0.008209854, 0.008289439, 0.00837753, 0.008451087, 0.008496607, 0.008551331, 0.008470784, 0.008065802, 0.007356702", \
                        "0.006702369, 0.006788946, 0.006902361, 0.007203451, 0.007319666, 0.007418194, 0.007651701, 0.007805387, 0.007913871, 0.007994575, 0.00815588, 0.008245519, 0.00834421, 0.008424073, 0.008471386, 0.008531489, 0.008539252, 0.0083158, 0.007555427" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_16x19_inv_4") {
                    values ( \
                        "0.007360826, 0.008824923, 0.01028825, 0.0150082, 0.01736574, 0.01972747, 0.02732266, 0.03491552, 0.04250804, 0.05010033, 0.07458211, 0.09906259, 0.1480206, 0.226976, 0.3059314, 0.4638381, 0.7185043, 0.9731673, 1.482496", \
                        "0.008464019, 0.009575974, 0.01077416, 0.01501559, 0.01737034, 0.01972716, 0.02733296, 0.03493843, 0.04253978, 0.05014093, 0.07462329, 0.09909555, 0.1480584, 0.2270122, 0.3059668, 0.463873, 0.7185386, 0.973201, 1.48253", \
                        "0.01211461, 0.01282499, 0.01368149, 0.01704491, 0.01892101, 0.02089899, 0.02768154, 0.03494195, 0.04254069, 0.05013363, 0.07465542, 0.09915298, 0.1481035, 0.2270525, 0.3060105, 0.4639144, 0.7185775, 0.9732413, 1.482569", \
                        "0.01426882, 0.01571536, 0.01704515, 0.02011036, 0.02169003, 0.02338934, 0.02944742, 0.03605472, 0.04302809, 0.05023717, 0.07465489, 0.09915825, 0.1481433, 0.2271044, 0.3060507, 0.4639562, 0.7186175, 0.9732804, 1.482609", \
                        "0.01912612, 0.02088838, 0.02250384, 0.02702521, 0.02902246, 0.03090529, 0.03587573, 0.04131206, 0.04726025, 0.05358725, 0.07563582, 0.09919049, 0.1481883, 0.2272144, 0.3061473, 0.4640584, 0.7187187, 0.9733774, 1.482703", \
                        "0.02350994, 0.02562003, 0.02752497, 0.03275605, 0.03505857, 0.03719896, 0.04339358, 0.04855608, 0.05364542, 0.05920793, 0.07919236, 0.1011522, 0.1481767, 0.227215, 0.3062839, 0.4641655, 0.718809, 0.9734798, 1.482799", \
                        "0.0321149, 0.03495432, 0.03750213, 0.04443027, 0.04737516, 0.05010814, 0.05783923, 0.06454269, 0.0705754, 0.07617113, 0.09272414, 0.1114335, 0.1533397, 0.2277345, 0.3062405, 0.4643781, 0.7190781, 0.9737228, 1.483024", \
                        "0.03933941, 0.04281614, 0.04593953, 0.0544079, 0.05801453, 0.06130704, 0.07058266, 0.07845262, 0.0854674, 0.09186501, 0.1100413, 0.126367, 0.1638638, 0.2327906, 0.307414, 0.4643531, 0.7192239, 0.973966, 1.483237", \
                        "0.04668832, 0.05075297, 0.05442263, 0.06448084, 0.06876542, 0.07269508, 0.08366663, 0.09286743, 0.1009945, 0.1083548, 0.1288191, 0.1464862, 0.1800584, 0.2433988, 0.313491, 0.4647718, 0.7193857, 0.9742564, 1.483572", \
                        "0.05341265, 0.05795376, 0.06208519, 0.07350077, 0.07839513, 0.08291384, 0.09544237, 0.1059828, 0.1151629, 0.1234329, 0.1462349, 0.1655642, 0.1989821, 0.2573601, 0.3233806, 0.4681247, 0.7193174, 0.9742629, 1.483878", \
                        "0.05975121, 0.06466956, 0.06918734, 0.08178653, 0.08723847, 0.0922543, 0.1062616, 0.1180378, 0.1282859, 0.1374703, 0.1625388, 0.1835173, 0.2193737, 0.2738901, 0.3361156, 0.4748049, 0.7196363, 0.9741951, 1.484087", \
                        "0.06579793, 0.07105545, 0.07589796, 0.08952301, 0.09545776, 0.1009371, 0.1163273, 0.12924, 0.1404909, 0.1505787, 0.1778719, 0.2005453, 0.2387644, 0.2921545, 0.3510083, 0.4841019, 0.7218869, 0.9742979, 1.48431", \
                        "0.07905671, 0.08492252, 0.09039635, 0.1059626, 0.1128291, 0.1191985, 0.1373164, 0.1526759, 0.1660782, 0.1780845, 0.2103296, 0.2368212, 0.2805209, 0.3385273, 0.3914851, 0.5127038, 0.7357246, 0.9773336, 1.484103", \
                        "0.09172788, 0.09804675, 0.103997, 0.1210669, 0.1287047, 0.1358386, 0.156234, 0.1736727, 0.188986, 0.2027076, 0.2396941, 0.2697898, 0.3189482, 0.3828186, 0.4373466, 0.5486803, 0.7582519, 0.9890668, 1.484381", \
                        "0.1040383, 0.1107134, 0.1170402, 0.1353864, 0.1436085, 0.1513579, 0.1737012, 0.1929538, 0.2099841, 0.2253003, 0.2666275, 0.3002278, 0.3545941, 0.4244222, 0.4832708, 0.5900384, 0.7873672, 1.008299, 1.48797", \
                        "0.1161051, 0.123081, 0.1296999, 0.1490867, 0.1578623, 0.1661487, 0.1901304, 0.2110083, 0.2295529, 0.2462961, 0.2916956, 0.328562, 0.3881043, 0.4637157, 0.5267104, 0.635045, 0.8212783, 1.032943, 1.497855" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
