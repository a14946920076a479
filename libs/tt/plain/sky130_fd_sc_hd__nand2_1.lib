/* sky130_fd_sc_hd__nand2_1_plain_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__nand2_1_plain_tt") {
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
    lu_table_template ("del_13x14_nand2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (18 and 82 of 576), 11 x 13 (0 and 4 of 1920), 13 x 14 (0 and 0 of 2496) */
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00912787; state rise B=1, fall B=1 (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, +0.000% fall */
            capacitance : 0.002056536;
            fall_capacitance : 0.002056362;
            rise_capacitance : 0.002056536;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00912787; state rise A=1, fall A=1 (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, +0.320% fall */
            capacitance : 0.002021718;
            fall_capacitance : 0.002003175;
            rise_capacitance : 0.002021718;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            max_capacitance : 0.166636;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* side states B=1; slowest at the reference point: cell_rise B=1 fall, cell_fall B=1 rise; largest receiver capacitance there: rise B=1, fall B=1 */
                cell_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.01595353, 0.01845453, 0.02084992, 0.02393112, 0.02695064, 0.03288525, 0.04824899, 0.06348583, 0.1034578, 0.1433689, 0.2483954, 0.3533965, 0.6298509, 0.9062928", \
                        "0.01991473, 0.02239811, 0.02482473, 0.02794881, 0.03101255, 0.037024, 0.05248999, 0.06780189, 0.1078629, 0.1478116, 0.2528779, 0.3578947, 0.634366, 0.9108133", \
                        "0.02623084, 0.03001735, 0.03337012, 0.03731673, 0.040877, 0.04714721, 0.06270747, 0.0780694, 0.1181519, 0.1581618, 0.2632977, 0.368345, 0.644847, 0.9213068", \
                        "0.03035284, 0.03524737, 0.03957886, 0.04467644, 0.04926974, 0.05739853, 0.07479832, 0.09014908, 0.1301539, 0.1701714, 0.2753533, 0.3804239, 0.6569508, 0.9334202", \
                        "0.03289401, 0.03872241, 0.0438743, 0.04993077, 0.0553886, 0.06503291, 0.08563859, 0.1024365, 0.1423669, 0.1823313, 0.2874479, 0.3925226, 0.6690665, 0.9455394", \
                        "0.03560619, 0.04321292, 0.049935, 0.05782856, 0.06493219, 0.07747056, 0.1041752, 0.1257797, 0.1708251, 0.2106936, 0.3156353, 0.4205134, 0.6970445, 0.9735236", \
                        "0.03587607, 0.04494877, 0.05296649, 0.06238755, 0.0708611, 0.0858125, 0.1176065, 0.1432653, 0.1965171, 0.2393327, 0.3440995, 0.4488976, 0.7250864, 1.001539", \
                        "0.031874, 0.04365855, 0.0540916, 0.06636231, 0.07740765, 0.09691557, 0.1383815, 0.171774, 0.2407943, 0.2957868, 0.4101974, 0.5147183, 0.7904003, 1.066269", \
                        "0.02441255, 0.03837096, 0.050743, 0.06531025, 0.07844115, 0.1016664, 0.1511038, 0.1909318, 0.2730926, 0.3383622, 0.4727639, 0.5810341, 0.8562541, 1.1319", \
                        "0.01342914, 0.02949904, 0.0437544, 0.0605639, 0.07574097, 0.1026104, 0.1599162, 0.2061422, 0.3015125, 0.3771532, 0.5322885, 0.6552679, 0.9324095, 1.207785", \
                        "0.0008154995, 0.01871636, 0.03461085, 0.05336709, 0.07031503, 0.1003619, 0.1645864, 0.216484, 0.3235971, 0.408477, 0.5822992, 0.7195463, 1.008938, 1.283898", \
                        "-0.01293309, 0.006593, 0.02395265, 0.04445882, 0.06299669, 0.09589109, 0.1663199, 0.2233104, 0.3411098, 0.4344934, 0.62539, 0.7757794, 1.085715, 1.360267", \
                        "-0.02753271, -0.006524842, 0.01216306, 0.03425461, 0.05424581, 0.0897325, 0.1658286, 0.2275048, 0.3551734, 0.4563051, 0.6630793, 0.8257871, 1.159786, 1.43682" \
                    );
                }
                cell_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.01975496, 0.02334891, 0.02681157, 0.03121736, 0.03550737, 0.04386879, 0.06527728, 0.08636983, 0.1415118, 0.196479, 0.3410212, 0.4854858, 0.8657983, 1.246076", \
                        "0.02514096, 0.02854989, 0.03191099, 0.03626713, 0.04055643, 0.04895834, 0.07060783, 0.09186705, 0.1472334, 0.2023066, 0.3469702, 0.4914852, 0.8718511, 1.252149", \
                        "0.03776772, 0.04186231, 0.04536751, 0.04952952, 0.05368998, 0.06197898, 0.08357069, 0.1048513, 0.1604828, 0.2157209, 0.3605967, 0.50521, 0.8856836, 1.266025", \
                        "0.04895697, 0.05431337, 0.05898897, 0.06443706, 0.0693169, 0.07781208, 0.09908566, 0.12038, 0.1759917, 0.2312941, 0.3763336, 0.5210353, 0.9016128, 1.281999", \
                        "0.05840926, 0.06487216, 0.07049803, 0.07703128, 0.0828604, 0.09308352, 0.115044, 0.1363741, 0.1917842, 0.247077, 0.3921188, 0.5368833, 0.9175506, 1.297968", \
                        "0.07663193, 0.08524969, 0.0927441, 0.1014336, 0.1091607, 0.1226419, 0.1507638, 0.1733663, 0.2286521, 0.2838584, 0.4288663, 0.5735323, 0.9543215, 1.334826", \
                        "0.09208956, 0.1024775, 0.111533, 0.1220454, 0.1313968, 0.1476856, 0.1816642, 0.2085376, 0.2659069, 0.3209889, 0.4659099, 0.6105735, 0.9911653, 1.371706", \
                        "0.1226498, 0.1361923, 0.1480987, 0.1620049, 0.1744209, 0.1961086, 0.2413156, 0.2769064, 0.349664, 0.4072712, 0.5517795, 0.696365, 1.076733, 1.456821", \
                        "0.1495798, 0.1655235, 0.1796374, 0.1962052, 0.2110638, 0.2371588, 0.2916258, 0.33479, 0.4223396, 0.490677, 0.6381541, 0.7824912, 1.16274, 1.542812", \
                        "0.1782017, 0.196402, 0.2125802, 0.2316528, 0.2488524, 0.2791833, 0.3429179, 0.3936479, 0.496383, 0.5761772, 0.7380715, 0.8821481, 1.262019, 1.642036", \
                        "0.2052015, 0.225312, 0.2432316, 0.2644365, 0.2836191, 0.3175744, 0.3895832, 0.4467703, 0.5632267, 0.6535262, 0.8354432, 0.9820196, 1.361548, 1.741433", \
                        "0.2310813, 0.2528601, 0.2723127, 0.295384, 0.3162994, 0.3534272, 0.4326371, 0.4958573, 0.6248297, 0.7248571, 0.9256622, 1.082104, 1.461249, 1.840912", \
                        "0.2561407, 0.2794173, 0.300254, 0.3249875, 0.3474448, 0.3874391, 0.4731097, 0.5417513, 0.6823822, 0.7914853, 1.010128, 1.179691, 1.561103, 1.940551" \
                    );
                }
                fall_transition ("del_13x14_nand2_1") {
                    values ( \
                        "0.01037429, 0.0133107, 0.01625724, 0.02010625, 0.02395486, 0.03165511, 0.05191298, 0.07216484, 0.1254809, 0.1787951, 0.3191711, 0.4595458, 0.8291668, 1.198782", \
                        "0.01122221, 0.01374868, 0.01642709, 0.02009446, 0.02395069, 0.03166086, 0.05195179, 0.07220306, 0.1255149, 0.1788253, 0.3192007, 0.4595732, 0.8291945, 1.198809", \
                        "0.0165248, 0.01942447, 0.02207962, 0.02478737, 0.02769905, 0.0340153, 0.05241713, 0.07220631, 0.1256049, 0.1789075, 0.3192724, 0.4596412, 0.8292586, 1.198874", \
                        "0.02159523, 0.02496471, 0.02801334, 0.03169258, 0.03510627, 0.04113164, 0.05684883, 0.07454117, 0.1256947, 0.1789968, 0.3193548, 0.459734, 0.8293365, 1.198947", \
                        "0.02630288, 0.03017295, 0.03361505, 0.03771836, 0.04151068, 0.0484015, 0.06384155, 0.07972032, 0.1274316, 0.1791039, 0.319476, 0.4598357, 0.8294246, 1.199021", \
                        "0.03588366, 0.04083889, 0.04516059, 0.05025664, 0.05485175, 0.06311516, 0.08145474, 0.09719806, 0.1382325, 0.1847426, 0.3195617, 0.4600874, 0.8296511, 1.199218", \
                        "0.04427725, 0.05017912, 0.05532096, 0.06131262, 0.06668329, 0.07623105, 0.09703306, 0.1145944, 0.1546189, 0.196665, 0.3227681, 0.4601404, 0.8299038, 1.199438", \
                        "0.0611078, 0.06882016, 0.07552032, 0.08331957, 0.09028987, 0.1025133, 0.1285428, 0.1499346, 0.196678, 0.2362618, 0.3458876, 0.4702019, 0.8301277, 1.200017", \
                        "0.07600053, 0.08516228, 0.09314397, 0.1024494, 0.1107614, 0.1253019, 0.1560138, 0.1808552, 0.2341127, 0.278441, 0.3817017, 0.4952866, 0.8339239, 1.200161", \
                        "0.09178525, 0.1023504, 0.111589, 0.1223678, 0.1319908, 0.1488668, 0.1844381, 0.2130257, 0.2732885, 0.3226508, 0.4309439, 0.5347905, 0.8517564, 1.202598", \
                        "0.1065946, 0.1183696, 0.1286945, 0.1407714, 0.1515691, 0.1705172, 0.2104441, 0.2423858, 0.3092102, 0.3631626, 0.4803982, 0.5819488, 0.8792001, 1.215344", \
                        "0.1207227, 0.1335875, 0.1448749, 0.1580838, 0.169934, 0.190729, 0.234658, 0.2698138, 0.3427946, 0.4014456, 0.5267559, 0.6324459, 0.9141594, 1.236287", \
                        "0.1343579, 0.1481874, 0.160355, 0.1746185, 0.187404, 0.2099301, 0.2574962, 0.29559, 0.3745071, 0.4372195, 0.5705801, 0.6820553, 0.954844, 1.26389" \
                    );
                }
                receiver_capacitance1_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.001440051, 0.001455938, 0.001471636, 0.001490519, 0.00150136, 0.001520179, 0.001546916, 0.001560612, 0.001576794, 0.001583657, 0.001590942, 0.001593822, 0.001600715, 0.001597899", \
                        "0.001528699, 0.001533653, 0.001538999, 0.00154529, 0.001550739, 0.001557629, 0.001575253, 0.00158523, 0.00159795, 0.001604143, 0.00161121, 0.001614096, 0.0016171, 0.001618272", \
                        "0.001588128, 0.001589648, 0.001590982, 0.001592558, 0.001593996, 0.001596548, 0.001601638, 0.00160293, 0.001611076, 0.001615398, 0.001620638, 0.00162318, 0.001626, 0.001627132", \
                        "0.001610795, 0.001611066, 0.001611531, 0.001612117, 0.00161264, 0.001613559, 0.001612757, 0.001614646, 0.001617649, 0.001620126, 0.001624303, 0.001626277, 0.001628715, 0.001629781", \
                        "0.001621705, 0.001621628, 0.001621682, 0.001621808, 0.001621976, 0.001622316, 0.001620961, 0.001624932, 0.001625445, 0.00162435, 0.001626191, 0.001627892, 0.001629941, 0.001632788", \
                        "0.001634162, 0.001633678, 0.001633323, 0.001632984, 0.001632743, 0.001632434, 0.00163072, 0.001630663, 0.001630802, 0.001630951, 0.001630696, 0.001629862, 0.001631448, 0.001632182", \
                        "0.001640398, 0.001639745, 0.001639229, 0.001638695, 0.001638276, 0.001637665, 0.001636783, 0.001635328, 0.001634815, 0.001636391, 0.001634064, 0.001633278, 0.00163225, 0.001632872", \
                        "0.00164775, 0.001647002, 0.001646368, 0.001645664, 0.001645064, 0.001644112, 0.001642521, 0.001640984, 0.001639803, 0.001639159, 0.001638183, 0.001637473, 0.00163554, 0.001633737", \
                        "0.001651745, 0.001650985, 0.001650328, 0.001649582, 0.001648941, 0.001647896, 0.001645421, 0.00164429, 0.001642588, 0.00164171, 0.001640463, 0.001639686, 0.001638056, 0.001636453", \
                        "0.001654562, 0.001653834, 0.001653193, 0.001652453, 0.001651806, 0.00165072, 0.001648166, 0.0016469, 0.001644914, 0.001643794, 0.001642202, 0.00164134, 0.001639807, 0.001638505", \
                        "0.001656415, 0.001655732, 0.001655309, 0.001654409, 0.001653777, 0.001652701, 0.001650642, 0.001648786, 0.001646619, 0.001646677, 0.00164357, 0.001643519, 0.001640996, 0.001639831", \
                        "0.001657735, 0.001657096, 0.00165652, 0.00165584, 0.001655231, 0.00165418, 0.001652124, 0.001650241, 0.001647962, 0.001646605, 0.001644644, 0.001643568, 0.001641913, 0.001641201", \
                        "0.001658726, 0.001658127, 0.001657584, 0.001656936, 0.001656353, 0.001655336, 0.001653307, 0.001651411, 0.001649062, 0.001647633, 0.00164554, 0.001644386, 0.001642674, 0.001644299" \
                    );
                }
                receiver_capacitance1_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.001582609, 0.001626807, 0.001659217, 0.001697019, 0.001721139, 0.001757474, 0.001804294, 0.001824963, 0.001846832, 0.001855302, 0.001863764, 0.001866959, 0.001874444, 0.001871335", \
                        "0.001698802, 0.00171945, 0.001737657, 0.001757841, 0.001774226, 0.001798453, 0.001831322, 0.001848693, 0.001868056, 0.001875816, 0.001883703, 0.001886711, 0.001889717, 0.001890857", \
                        "0.001819029, 0.001821454, 0.001824831, 0.001830384, 0.001834848, 0.001843957, 0.001860606, 0.001869946, 0.001879669, 0.001885609, 0.001892022, 0.001894573, 0.00189718, 0.001898184", \
                        "0.001884282, 0.001879259, 0.001876443, 0.001874616, 0.001874026, 0.001874698, 0.001879966, 0.001883729, 0.001886773, 0.001890328, 0.001895156, 0.001897201, 0.001899365, 0.001900218", \
                        "0.001921758, 0.001913227, 0.001907726, 0.001902627, 0.001899282, 0.001895522, 0.001893142, 0.001894237, 0.001896197, 0.001895137, 0.001897183, 0.001898747, 0.001900482, 0.001903438", \
                        "0.001972614, 0.001961827, 0.001953519, 0.001944923, 0.001938258, 0.001928691, 0.001915676, 0.001910521, 0.00190514, 0.001904006, 0.001902561, 0.001901294, 0.001902089, 0.001902464", \
                        "0.002002479, 0.001989584, 0.001980455, 0.001971474, 0.001963934, 0.001952688, 0.001935153, 0.00192604, 0.001914641, 0.001912891, 0.001907402, 0.001905519, 0.001903406, 0.001903424", \
                        "0.002055558, 0.002033772, 0.002019522, 0.002006647, 0.001997456, 0.001984644, 0.001964501, 0.001952127, 0.001934061, 0.001925902, 0.001917059, 0.001913254, 0.001908223, 0.001905386", \
                        "0.002101011, 0.002071002, 0.002051414, 0.002033849, 0.002021547, 0.002005148, 0.001982299, 0.001969196, 0.001948526, 0.001937829, 0.001925, 0.001919436, 0.001913014, 0.001909554", \
                        "0.002146743, 0.002109209, 0.002084481, 0.002061808, 0.002046042, 0.002025172, 0.001997426, 0.001983037, 0.001961264, 0.001949017, 0.001932942, 0.001925639, 0.001917289, 0.001913346", \
                        "0.002187062, 0.002143554, 0.002114173, 0.002087391, 0.002068495, 0.00204341, 0.002010384, 0.001994022, 0.001971105, 0.001959727, 0.001939928, 0.001932326, 0.001921034, 0.001916426", \
                        "0.002222661, 0.002174665, 0.002141612, 0.002111115, 0.002089425, 0.002060463, 0.002022283, 0.002003687, 0.001979099, 0.001965733, 0.001946135, 0.001936199, 0.001924418, 0.001919663", \
                        "0.002254162, 0.002202946, 0.002166939, 0.002133264, 0.002109092, 0.002076588, 0.002033503, 0.00201262, 0.00198596, 0.001972163, 0.001951695, 0.001940832, 0.001927594, 0.001924954" \
                    );
                }
                receiver_capacitance2_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.001866842, 0.001852002, 0.001841639, 0.001831795, 0.001824388, 0.001814503, 0.001801136, 0.001794171, 0.001785871, 0.001782331, 0.001778661, 0.001777224, 0.001775878, 0.001775184", \
                        "0.001949964, 0.001914123, 0.001891045, 0.001870451, 0.001856045, 0.001837142, 0.001811815, 0.00179991, 0.001786365, 0.001780263, 0.001773571, 0.001770914, 0.001768189, 0.001767137", \
                        "0.002159732, 0.002078153, 0.00202556, 0.001978587, 0.001946202, 0.001904421, 0.001852179, 0.001828634, 0.001801322, 0.001789855, 0.00177769, 0.0017726, 0.001767289, 0.001765226", \
                        "0.002371372, 0.002279395, 0.002186464, 0.002103829, 0.002052977, 0.001987206, 0.001903889, 0.001865709, 0.001822788, 0.001804714, 0.00178547, 0.001777811, 0.001769736, 0.001766542", \
                        "0.002440037, 0.002403678, 0.002345292, 0.002250915, 0.002165207, 0.002067123, 0.001955318, 0.001903136, 0.001844782, 0.001820241, 0.001794157, 0.001783689, 0.001772887, 0.001768607", \
                        "0.002458549, 0.002456751, 0.002450603, 0.0024311, 0.002395376, 0.00228592, 0.002068923, 0.00198863, 0.001895926, 0.00185663, 0.001814733, 0.001798087, 0.001780676, 0.001773909", \
                        "0.002458338, 0.002458752, 0.002458657, 0.002456613, 0.002450123, 0.002414432, 0.002205042, 0.002069885, 0.001946067, 0.001892869, 0.001835498, 0.00181256, 0.001788825, 0.001779486", \
                        "0.002456487, 0.002457146, 0.002457697, 0.002458291, 0.002458719, 0.00245825, 0.002421595, 0.002303137, 0.002055571, 0.00197351, 0.001883012, 0.001846032, 0.001807636, 0.001792677", \
                        "0.002454857, 0.002455544, 0.002456139, 0.002456812, 0.002457386, 0.002458276, 0.002455641, 0.002424209, 0.002184893, 0.002049807, 0.001929262, 0.001879143, 0.001826387, 0.001805726", \
                        "0.002453496, 0.00245416, 0.002454751, 0.002455432, 0.002456024, 0.002457011, 0.002458512, 0.002454361, 0.002338099, 0.002148983, 0.001980577, 0.001916437, 0.001847887, 0.001820712", \
                        "0.002452523, 0.00245315, 0.002453716, 0.002454377, 0.002454961, 0.002455952, 0.002457807, 0.002458281, 0.002415572, 0.002270141, 0.002029832, 0.001952663, 0.001869161, 0.001835684", \
                        "0.002451815, 0.002452406, 0.00245294, 0.002453574, 0.00245414, 0.002455113, 0.002457002, 0.002458196, 0.002445022, 0.002360167, 0.00207928, 0.001987815, 0.001890144, 0.001850575", \
                        "0.002451246, 0.0024518, 0.002452305, 0.00245291, 0.002453454, 0.0024544, 0.002456276, 0.00245759, 0.002454805, 0.002411467, 0.002137177, 0.002022027, 0.001910762, 0.001865296" \
                    );
                }
                receiver_capacitance2_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.001675894, 0.0016277, 0.001593505, 0.001560288, 0.001536025, 0.001503897, 0.001463914, 0.001446793, 0.001429135, 0.001422454, 0.001415891, 0.001413446, 0.00141117, 0.001410128", \
                        "0.001815556, 0.001733112, 0.001678019, 0.001627502, 0.001591605, 0.001543934, 0.001483889, 0.001456559, 0.00142711, 0.001415505, 0.001403772, 0.001399303, 0.001394829, 0.00139313", \
                        "0.002187189, 0.002095359, 0.001980227, 0.001842907, 0.001758259, 0.001668398, 0.00155964, 0.001510658, 0.001457006, 0.001434621, 0.001411375, 0.001402329, 0.001393163, 0.001389649", \
                        "0.002198916, 0.00219577, 0.002177918, 0.002127415, 0.002050663, 0.001873396, 0.001655099, 0.001579754, 0.001497477, 0.001463006, 0.001426685, 0.001412413, 0.001397867, 0.001392268", \
                        "0.002171192, 0.002179147, 0.002182458, 0.00217852, 0.002160911, 0.002078873, 0.001773647, 0.001650537, 0.001538258, 0.001491944, 0.001443119, 0.001423671, 0.00140378, 0.001396154", \
                        "0.00212816, 0.002138873, 0.002147111, 0.002155549, 0.002161707, 0.002166048, 0.002084188, 0.001892605, 0.001633757, 0.001559176, 0.001481279, 0.001450594, 0.001418519, 0.001406087", \
                        "0.002101642, 0.002114482, 0.002123559, 0.002132684, 0.002139951, 0.00215089, 0.002153359, 0.002084679, 0.001750438, 0.001626767, 0.001519288, 0.001477082, 0.001433567, 0.00141647", \
                        "0.0020519, 0.00207364, 0.002087851, 0.002100677, 0.002109826, 0.002122558, 0.0021424, 0.00215132, 0.002062944, 0.001846397, 0.001605394, 0.001537309, 0.001467637, 0.001440584", \
                        "0.002008022, 0.002037871, 0.002057423, 0.002074947, 0.002087212, 0.002103544, 0.002126245, 0.002139127, 0.002142012, 0.002053681, 0.00170139, 0.001597264, 0.001500968, 0.001463719", \
                        "0.001963064, 0.002000563, 0.002025451, 0.002047898, 0.00206363, 0.002084441, 0.002112059, 0.002126342, 0.002145751, 0.002133254, 0.00187321, 0.001670165, 0.001539489, 0.001490439", \
                        "0.001923291, 0.001966767, 0.001996119, 0.002022867, 0.002041732, 0.002066765, 0.002099674, 0.002115943, 0.002138096, 0.002145785, 0.002015512, 0.00177481, 0.001577889, 0.001517195", \
                        "0.001888075, 0.001936041, 0.001969067, 0.001999532, 0.002021195, 0.002050108, 0.002088181, 0.002106691, 0.00213069, 0.002142955, 0.002093527, 0.001898982, 0.001616652, 0.00154386", \
                        "0.001856835, 0.001908022, 0.001944005, 0.001977651, 0.002001794, 0.002034254, 0.002077237, 0.002098041, 0.002124149, 0.002137665, 0.00212834, 0.001998066, 0.001657361, 0.001570491" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_13x14_nand2_1") {
                    values ( \
                        "0.01398006, 0.01828252, 0.02256734, 0.02820773, 0.0338478, 0.04512483, 0.07481796, 0.1045097, 0.182685, 0.260858, 0.4666958, 0.6725314, 1.214521, 1.756502", \
                        "0.01398853, 0.01827215, 0.02256251, 0.02820844, 0.0338596, 0.04517496, 0.07486051, 0.1045472, 0.1827192, 0.2608942, 0.46673, 0.6725656, 1.214555, 1.756536", \
                        "0.01937678, 0.02218993, 0.02540248, 0.03001996, 0.03493932, 0.04538291, 0.07488301, 0.1046613, 0.1828052, 0.2609837, 0.4668156, 0.6726465, 1.214633, 1.756614", \
                        "0.02607047, 0.02966819, 0.03272231, 0.03629072, 0.0403015, 0.04918272, 0.07581135, 0.1047059, 0.1829163, 0.2610914, 0.4669052, 0.672747, 1.214728, 1.756704", \
                        "0.03171987, 0.03585437, 0.03951918, 0.04393491, 0.04770939, 0.05530496, 0.07936271, 0.1059728, 0.1829263, 0.2611554, 0.4670271, 0.6728459, 1.214827, 1.756801", \
                        "0.04318834, 0.04853322, 0.05317364, 0.05862588, 0.06355977, 0.07241, 0.09276608, 0.1157165, 0.1851578, 0.2611485, 0.4671415, 0.6730447, 1.215057, 1.757027", \
                        "0.05299763, 0.0595137, 0.06511984, 0.07162653, 0.07744395, 0.08768158, 0.1100129, 0.1301782, 0.1930986, 0.2641308, 0.4671566, 0.6730732, 1.215303, 1.757234", \
                        "0.07189804, 0.08072723, 0.08833948, 0.09714145, 0.1048885, 0.1182916, 0.1464453, 0.1696385, 0.2232836, 0.2847333, 0.4707312, 0.673168, 1.215504, 1.757854", \
                        "0.08789401, 0.09855033, 0.1078732, 0.1186354, 0.1281193, 0.1445487, 0.1785664, 0.2054518, 0.2625137, 0.3165343, 0.4864132, 0.6773882, 1.215612, 1.757971", \
                        "0.104412, 0.1167633, 0.1276627, 0.1403523, 0.151619, 0.1711746, 0.2113711, 0.2426889, 0.3075572, 0.3607397, 0.5148477, 0.693596, 1.21566, 1.75801", \
                        "0.1197178, 0.1334272, 0.1456199, 0.1599436, 0.1727772, 0.1950636, 0.2408499, 0.2766527, 0.3489532, 0.4073204, 0.5508706, 0.7183598, 1.21925, 1.758062", \
                        "0.1342001, 0.1490398, 0.1623445, 0.1780835, 0.1922562, 0.2170231, 0.2680939, 0.3080228, 0.3878299, 0.4509851, 0.5921177, 0.7494219, 1.23012, 1.758034", \
                        "0.148159, 0.1639651, 0.1782545, 0.1952128, 0.2105044, 0.2375122, 0.2935809, 0.3373842, 0.4244342, 0.4925196, 0.6371286, 0.7853915, 1.247544, 1.761633" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=1 rise; largest receiver capacitance there: rise A=1, fall A=1 */
                cell_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.01948522, 0.02191538, 0.02425202, 0.02727842, 0.03025755, 0.03614044, 0.05144191, 0.06665287, 0.1065976, 0.1464982, 0.251514, 0.356511, 0.632962, 0.9094017", \
                        "0.02329688, 0.02576648, 0.02815905, 0.0312369, 0.03426015, 0.04020982, 0.05559108, 0.07085933, 0.1108711, 0.1507996, 0.2558459, 0.3608547, 0.6373178, 0.913762", \
                        "0.02995533, 0.03304486, 0.03589854, 0.03941635, 0.04274539, 0.04893936, 0.06449013, 0.07983109, 0.1198888, 0.1598775, 0.2649901, 0.3700256, 0.646518, 0.922973", \
                        "0.03510859, 0.03896824, 0.04245672, 0.04665911, 0.05054978, 0.05772538, 0.07456288, 0.09002769, 0.1301345, 0.1701733, 0.2753702, 0.3804444, 0.6569737, 0.9334436", \
                        "0.03864734, 0.04325753, 0.04739281, 0.0523254, 0.05683485, 0.0649952, 0.08354154, 0.1000825, 0.1404034, 0.1804916, 0.285716, 0.3908267, 0.6674005, 0.9438818", \
                        "0.0433185, 0.04946482, 0.05494639, 0.06143568, 0.06731758, 0.07779243, 0.1005968, 0.119857, 0.1637757, 0.2042063, 0.3096017, 0.4146563, 0.6913651, 0.9678997", \
                        "0.04514921, 0.05263666, 0.05929831, 0.06716282, 0.07426781, 0.08685712, 0.113889, 0.136111, 0.1847308, 0.2275775, 0.3334722, 0.4386666, 0.7152782, 0.9918899", \
                        "0.04366339, 0.05380684, 0.06280045, 0.07338831, 0.08291649, 0.09972988, 0.1354358, 0.1642356, 0.2246438, 0.274352, 0.3879694, 0.493686, 0.7706154, 1.046996", \
                        "0.03779783, 0.05020033, 0.06117551, 0.07408032, 0.08567715, 0.1061036, 0.1493106, 0.1839497, 0.2556074, 0.3128561, 0.4381204, 0.5482135, 0.8258939, 1.102493", \
                        "0.02806644, 0.04272221, 0.05569906, 0.07092883, 0.08461205, 0.1086984, 0.1595468, 0.2001917, 0.28374, 0.3496135, 0.4889617, 0.6073689, 0.8892504, 1.166307", \
                        "0.01640941, 0.03306579, 0.04777854, 0.06506284, 0.08059756, 0.1079391, 0.1656415, 0.2117142, 0.3061129, 0.380069, 0.5338444, 0.6608634, 0.9522231, 1.229841", \
                        "0.003556769, 0.02193659, 0.03822391, 0.05734671, 0.07454565, 0.104825, 0.1687693, 0.2198087, 0.324267, 0.4062032, 0.5737688, 0.7097112, 1.014242, 1.293141", \
                        "-0.01012232, 0.009827518, 0.02749907, 0.04829149, 0.06699091, 0.09996207, 0.1696491, 0.2253043, 0.3391287, 0.4278284, 0.6095438, 0.7545687, 1.072875, 1.356179" \
                    );
                }
                cell_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.02829293, 0.03158337, 0.03480437, 0.03897514, 0.04309635, 0.05124347, 0.07241376, 0.0934199, 0.1484883, 0.2034377, 0.3479747, 0.4924431, 0.8727648, 1.253048", \
                        "0.03365002, 0.03695743, 0.04020149, 0.04440292, 0.04852359, 0.05674216, 0.07803983, 0.09912254, 0.1542932, 0.2092903, 0.3538808, 0.4983712, 0.8787171, 1.259009", \
                        "0.04724098, 0.05047628, 0.05367885, 0.05785152, 0.06198773, 0.07018721, 0.09141891, 0.1125728, 0.1678781, 0.2229508, 0.3676408, 0.5121748, 0.8925691, 1.27288", \
                        "0.06188843, 0.06586608, 0.06951803, 0.07393274, 0.07801788, 0.08615356, 0.1073131, 0.1284284, 0.1836977, 0.2387919, 0.383553, 0.5281287, 0.9085688, 1.2889", \
                        "0.07425421, 0.0789948, 0.08334927, 0.08862833, 0.09349912, 0.1023414, 0.1234047, 0.1446345, 0.1997292, 0.2547889, 0.3995075, 0.5441041, 0.9245793, 1.304922", \
                        "0.0982064, 0.1044598, 0.1102094, 0.1171636, 0.1235595, 0.1351268, 0.160403, 0.181833, 0.2369263, 0.2919402, 0.4365571, 0.5809929, 0.9615304, 1.341898", \
                        "0.1184232, 0.1259794, 0.1329151, 0.1413009, 0.1490272, 0.1629525, 0.1932879, 0.2184059, 0.2743607, 0.3292815, 0.473848, 0.6182498, 0.9985043, 1.378897", \
                        "0.1577292, 0.1676834, 0.1768828, 0.1880024, 0.1982746, 0.2167949, 0.2570581, 0.290166, 0.3594485, 0.4158332, 0.5600871, 0.7044079, 1.084363, 1.464279", \
                        "0.1914385, 0.203322, 0.2143248, 0.2276769, 0.2400211, 0.2623562, 0.3110581, 0.3510053, 0.4342452, 0.5004468, 0.6466607, 0.7908155, 1.170628, 1.550439", \
                        "0.226485, 0.240222, 0.2529206, 0.2684429, 0.2828121, 0.3088795, 0.3658895, 0.412837, 0.5104734, 0.5877369, 0.7466898, 0.8906078, 1.27015, 1.649847", \
                        "0.2590037, 0.2742507, 0.2884245, 0.3057678, 0.3218704, 0.351169, 0.4155324, 0.4686878, 0.5793187, 0.6667027, 0.8449074, 0.9906561, 1.369823, 1.749447", \
                        "0.28976, 0.3063526, 0.3218152, 0.3407513, 0.3583752, 0.3905355, 0.4614399, 0.5202166, 0.6427701, 0.7394985, 0.9362283, 1.090786, 1.469664, 1.849048", \
                        "0.3192562, 0.3370524, 0.3536552, 0.3740299, 0.3930354, 0.4277383, 0.5048835, 0.5685455, 0.7020577, 0.8075868, 1.021653, 1.189085, 1.569566, 1.948775" \
                    );
                }
                fall_transition ("del_13x14_nand2_1") {
                    values ( \
                        "0.01038783, 0.0133176, 0.01625904, 0.02010718, 0.02395559, 0.03165402, 0.05191371, 0.07216383, 0.1254816, 0.178795, 0.3191714, 0.4595457, 0.8291669, 1.198782", \
                        "0.01065404, 0.01343476, 0.01630038, 0.020126, 0.02396586, 0.03166321, 0.05195471, 0.0721946, 0.1255104, 0.1788249, 0.3191998, 0.4595744, 0.8291943, 1.198809", \
                        "0.01413381, 0.01672354, 0.01921902, 0.02244501, 0.02584142, 0.03288957, 0.05225862, 0.07223269, 0.1255895, 0.1789095, 0.3192751, 0.4596453, 0.829261, 1.198872", \
                        "0.01836741, 0.021085, 0.02371854, 0.02710067, 0.03042478, 0.03691608, 0.05467345, 0.07363028, 0.1257451, 0.1789968, 0.3193545, 0.4597339, 0.8293363, 1.198947", \
                        "0.02249205, 0.0254425, 0.0282406, 0.03176168, 0.03517703, 0.04181236, 0.05875176, 0.07652696, 0.1269405, 0.179147, 0.319488, 0.4598298, 0.8294119, 1.19903", \
                        "0.03127129, 0.03478865, 0.03805564, 0.04208363, 0.04589591, 0.05305641, 0.07053061, 0.08736915, 0.1331952, 0.1826994, 0.3197487, 0.4600153, 0.8296363, 1.199239", \
                        "0.03930693, 0.04334161, 0.0470572, 0.05159994, 0.05585056, 0.06371285, 0.08224334, 0.09942653, 0.1432945, 0.1897847, 0.3220227, 0.4601829, 0.8298117, 1.199456", \
                        "0.05616293, 0.06117097, 0.06577993, 0.0713822, 0.07654784, 0.08600619, 0.1074575, 0.1263401, 0.1716153, 0.2152757, 0.3359289, 0.4669795, 0.8301563, 1.199966", \
                        "0.07166144, 0.07740137, 0.08271593, 0.08919309, 0.095164, 0.1060695, 0.1304129, 0.1513453, 0.1994413, 0.2441184, 0.3583054, 0.482064, 0.8336328, 1.200124", \
                        "0.08843951, 0.09484873, 0.1008306, 0.1081612, 0.1149355, 0.1272746, 0.1547227, 0.1779958, 0.2300718, 0.2767145, 0.3911788, 0.5067106, 0.8447092, 1.202957", \
                        "0.1043285, 0.1112949, 0.1178337, 0.1259062, 0.1333995, 0.1470663, 0.1773441, 0.202843, 0.2589527, 0.30794, 0.4248402, 0.5375981, 0.8611371, 1.211427", \
                        "0.1194279, 0.1268834, 0.1339662, 0.1426936, 0.1508405, 0.165681, 0.1986603, 0.2262931, 0.2863572, 0.3375903, 0.4580478, 0.5715844, 0.8828449, 1.223889", \
                        "0.1338072, 0.141753, 0.1493148, 0.158677, 0.1674111, 0.1834366, 0.2189211, 0.2485734, 0.3125741, 0.3668333, 0.4906875, 0.6054933, 0.9085923, 1.240699" \
                    );
                }
                receiver_capacitance1_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.00156055, 0.001565284, 0.00156907, 0.001575355, 0.001576096, 0.001580601, 0.001587145, 0.001590458, 0.001594423, 0.001596137, 0.001597986, 0.001598726, 0.001603442, 0.001599785", \
                        "0.001594731, 0.001596613, 0.001598125, 0.001599711, 0.001598476, 0.001601728, 0.001607118, 0.00161018, 0.001614165, 0.001616002, 0.001618062, 0.001618911, 0.001619799, 0.001620147", \
                        "0.001618034, 0.001618678, 0.00161922, 0.001619809, 0.001620282, 0.001621028, 0.001618603, 0.001620541, 0.001623483, 0.001625019, 0.001626888, 0.001627706, 0.001628592, 0.001628948", \
                        "0.001627694, 0.001627942, 0.001628157, 0.001628403, 0.001628612, 0.001628944, 0.001626918, 0.001627406, 0.0016275, 0.001628089, 0.001629647, 0.001630375, 0.001631197, 0.001631537", \
                        "0.001632912, 0.00163332, 0.001632849, 0.001632937, 0.001633012, 0.001633135, 0.001631337, 0.001634641, 0.00163355, 0.001631133, 0.001630935, 0.001631572, 0.001632321, 0.001634491", \
                        "0.001639036, 0.001638839, 0.001638683, 0.001638527, 0.001638406, 0.00163824, 0.001636659, 0.001636537, 0.001636247, 0.001635867, 0.001634468, 0.001632899, 0.001633486, 0.001633755", \
                        "0.001642433, 0.001642138, 0.001641894, 0.001641626, 0.001641406, 0.001641067, 0.001639516, 0.001639219, 0.001638701, 0.001640113, 0.001637147, 0.001635858, 0.001634049, 0.001634269", \
                        "0.001646902, 0.001646494, 0.001646136, 0.001645726, 0.001645369, 0.001644783, 0.001643142, 0.001642608, 0.001641763, 0.001641225, 0.001640197, 0.001639308, 0.001636948, 0.00163487", \
                        "0.001649607, 0.001649335, 0.001648795, 0.001648351, 0.001647957, 0.001647297, 0.001645482, 0.001644714, 0.001643525, 0.001642868, 0.001641797, 0.001641007, 0.001639179, 0.001637393", \
                        "0.001651606, 0.001651184, 0.001650801, 0.001650348, 0.001649945, 0.001649251, 0.001647379, 0.001646514, 0.001645107, 0.001644268, 0.001642995, 0.001642228, 0.001640668, 0.001639268", \
                        "0.001652972, 0.001652566, 0.001652195, 0.001651751, 0.001651351, 0.001650653, 0.001648759, 0.001647842, 0.001646304, 0.001646699, 0.001643972, 0.001644081, 0.001641644, 0.001640442", \
                        "0.001654126, 0.001653584, 0.001653228, 0.0016528, 0.001652409, 0.001651722, 0.001649826, 0.001648882, 0.001647261, 0.00164626, 0.001644749, 0.001643868, 0.001642378, 0.001641683", \
                        "0.001654736, 0.001654369, 0.001654029, 0.001653617, 0.00165324, 0.001652569, 0.001651187, 0.001649729, 0.001648053, 0.001647001, 0.001645402, 0.001644475, 0.001642987, 0.001644664" \
                    );
                }
                receiver_capacitance1_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.001666741, 0.00169408, 0.001714029, 0.001738821, 0.001752747, 0.001774663, 0.001802012, 0.001813765, 0.001825988, 0.001830664, 0.001835304, 0.001837048, 0.001843028, 0.001839428", \
                        "0.001741405, 0.001756766, 0.00176964, 0.001784539, 0.001794092, 0.001809422, 0.00182896, 0.001839332, 0.001850613, 0.001855052, 0.001859514, 0.001861202, 0.001862881, 0.001863515", \
                        "0.001826321, 0.00183293, 0.001838553, 0.001844845, 0.001850148, 0.001858479, 0.001871531, 0.001878117, 0.00188463, 0.001888518, 0.001892605, 0.001894199, 0.001895811, 0.001896427", \
                        "0.001880039, 0.001884487, 0.001887925, 0.001891737, 0.001894899, 0.00189994, 0.001909439, 0.001913306, 0.001916943, 0.001919814, 0.001923537, 0.001925043, 0.001926595, 0.001927197", \
                        "0.001917592, 0.001921136, 0.001923944, 0.001926885, 0.001929256, 0.001933277, 0.001939151, 0.001943245, 0.00194779, 0.001947421, 0.001949374, 0.001950803, 0.001952306, 0.001955718", \
                        "0.001971415, 0.001974823, 0.001977413, 0.001980016, 0.001982021, 0.00198494, 0.001989388, 0.00199275, 0.001993365, 0.001994018, 0.001996099, 0.001993027, 0.001994366, 0.00199491", \
                        "0.002013829, 0.002013451, 0.002013933, 0.002013821, 0.002014227, 0.002015042, 0.002016706, 0.00201783, 0.00201748, 0.002020151, 0.002018892, 0.00201761, 0.002019772, 0.002020255", \
                        "0.002082226, 0.002076373, 0.002071183, 0.00206583, 0.002061212, 0.002054784, 0.002045185, 0.002040566, 0.00203531, 0.002032752, 0.002031159, 0.002029711, 0.00202911, 0.002030602", \
                        "0.002103518, 0.00209675, 0.002092139, 0.002087639, 0.002083916, 0.002077642, 0.002065501, 0.002057827, 0.002047534, 0.00204199, 0.00203674, 0.002034277, 0.00203049, 0.002025265", \
                        "0.002122673, 0.002112285, 0.002105636, 0.002099707, 0.002095503, 0.002089558, 0.002079145, 0.002071384, 0.002058552, 0.002051009, 0.002042917, 0.00203945, 0.002034788, 0.00203264", \
                        "0.002140239, 0.002126299, 0.002117428, 0.002109643, 0.002104277, 0.002097176, 0.002086854, 0.002079982, 0.0020678, 0.002060011, 0.002048174, 0.002044645, 0.002038253, 0.002034922", \
                        "0.002156572, 0.002139411, 0.00212841, 0.002119122, 0.002112199, 0.002103632, 0.002092181, 0.002085624, 0.002073567, 0.002065274, 0.002052852, 0.002047207, 0.002040655, 0.002037617", \
                        "0.002172498, 0.002151863, 0.002138831, 0.002127433, 0.002119645, 0.002109583, 0.002096573, 0.002089806, 0.002078489, 0.002069739, 0.00205702, 0.002050634, 0.002043014, 0.002042744" \
                    );
                }
                receiver_capacitance2_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.001775564, 0.001774167, 0.001773313, 0.001772749, 0.001772311, 0.001772038, 0.001772117, 0.001772364, 0.001772836, 0.001773098, 0.001773419, 0.001773558, 0.001773836, 0.001773768", \
                        "0.001826534, 0.00181782, 0.0018113, 0.001804851, 0.001800269, 0.001793226, 0.00178342, 0.001778615, 0.001772999, 0.001770618, 0.001768085, 0.001767081, 0.001766052, 0.001765656", \
                        "0.001948143, 0.001924379, 0.001905971, 0.001887232, 0.001872795, 0.001851964, 0.001822474, 0.001807224, 0.001788879, 0.001780893, 0.001772232, 0.001768742, 0.001765125, 0.001763712", \
                        "0.002089147, 0.002030426, 0.002002014, 0.001975085, 0.001953239, 0.001919644, 0.001868866, 0.001842324, 0.001810189, 0.001795946, 0.001780404, 0.00177412, 0.001767603, 0.001765059", \
                        "0.002239554, 0.002176655, 0.002109401, 0.002046849, 0.002016681, 0.001979394, 0.001914032, 0.001876875, 0.001831567, 0.001811344, 0.00178922, 0.001780172, 0.001770775, 0.001767138", \
                        "0.002310967, 0.002304368, 0.002290526, 0.002258194, 0.002211628, 0.002107891, 0.002000795, 0.001953069, 0.001880528, 0.001846946, 0.00180979, 0.001794704, 0.001778735, 0.001772486", \
                        "0.002318573, 0.002317936, 0.002316332, 0.002311017, 0.002299589, 0.002252561, 0.00207358, 0.002010466, 0.001927665, 0.001882033, 0.001830368, 0.001809171, 0.001786962, 0.001778157", \
                        "0.002323433, 0.002323641, 0.002323777, 0.002323843, 0.002323684, 0.002321528, 0.002276941, 0.002167168, 0.002013523, 0.001958323, 0.001877149, 0.001842429, 0.001805825, 0.001791438", \
                        "0.002325237, 0.002325553, 0.002325821, 0.00232611, 0.002326335, 0.002326555, 0.002321301, 0.002287318, 0.002089401, 0.002015577, 0.001922335, 0.00187519, 0.001824553, 0.001804519", \
                        "0.002326444, 0.002326793, 0.002327098, 0.002327452, 0.002327757, 0.002328237, 0.002328474, 0.002322724, 0.002214771, 0.00207246, 0.001971134, 0.001911944, 0.001845986, 0.00181951", \
                        "0.0023273, 0.002327647, 0.00232796, 0.002328331, 0.002328661, 0.002329212, 0.002330114, 0.002329635, 0.002287283, 0.002163698, 0.002010153, 0.001947344, 0.001867162, 0.001834472", \
                        "0.002328001, 0.002328341, 0.00232865, 0.002329016, 0.002329351, 0.002329926, 0.00233099, 0.002331473, 0.002317073, 0.002241195, 0.002038833, 0.001980488, 0.001888027, 0.001849338", \
                        "0.002328574, 0.002328898, 0.002329198, 0.00232956, 0.002329888, 0.002330466, 0.002331596, 0.002332301, 0.002328144, 0.002287958, 0.002073468, 0.002008182, 0.001908494, 0.001864032" \
                    );
                }
                receiver_capacitance2_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.001920429, 0.00190726, 0.001893758, 0.00187909, 0.001867358, 0.001851242, 0.001830694, 0.001821868, 0.001812804, 0.001809392, 0.001806047, 0.001804801, 0.001803694, 0.001803106", \
                        "0.002011212, 0.001984051, 0.001964229, 0.001944863, 0.001930437, 0.001910542, 0.001884132, 0.001872397, 0.001859827, 0.001854924, 0.001850015, 0.001848161, 0.001846319, 0.001845623", \
                        "0.002151802, 0.002100214, 0.002050278, 0.002004303, 0.001977151, 0.001942854, 0.001899286, 0.001879109, 0.001855787, 0.001846595, 0.001837063, 0.001833361, 0.001829613, 0.001828174", \
                        "0.002153158, 0.00214319, 0.002128631, 0.002101204, 0.002066574, 0.001995659, 0.001912217, 0.00188136, 0.001846027, 0.001831876, 0.001816983, 0.001811131, 0.001805169, 0.001802872", \
                        "0.002120023, 0.002115985, 0.002111795, 0.002104392, 0.002093146, 0.002056755, 0.001937248, 0.001886385, 0.001839289, 0.001819951, 0.001799891, 0.001791903, 0.001783734, 0.001779951", \
                        "0.002068411, 0.002064957, 0.002062316, 0.002059607, 0.002057336, 0.002052365, 0.002016443, 0.001946019, 0.001837263, 0.001806639, 0.001773033, 0.001762716, 0.001749558, 0.001744455", \
                        "0.002026913, 0.002027256, 0.002027166, 0.00202681, 0.002026355, 0.002025375, 0.002018923, 0.001994116, 0.001870847, 0.001814216, 0.001768891, 0.001752236, 0.001731204, 0.00172419", \
                        "0.001959425, 0.001965251, 0.001970414, 0.001975735, 0.001980323, 0.001986694, 0.001996114, 0.001999718, 0.001975331, 0.001902328, 0.001796945, 0.001769196, 0.001739166, 0.001724724", \
                        "0.001938535, 0.001945281, 0.001949869, 0.00195434, 0.001958037, 0.001964263, 0.001976292, 0.001983841, 0.001989724, 0.001967225, 0.00183962, 0.001792303, 0.001754188, 0.001742431", \
                        "0.001919623, 0.001929989, 0.00193662, 0.001942523, 0.001946703, 0.001952607, 0.001962924, 0.001970602, 0.001982858, 0.001983662, 0.001907577, 0.001822679, 0.001767745, 0.001748193", \
                        "0.001902205, 0.001916125, 0.001924979, 0.00193274, 0.001938086, 0.001945149, 0.001955385, 0.001962184, 0.001974897, 0.001981647, 0.00195167, 0.001870091, 0.001781787, 0.001758404", \
                        "0.001885989, 0.001903132, 0.001914116, 0.001923717, 0.001930287, 0.001938819, 0.001950191, 0.001956682, 0.00196859, 0.001976546, 0.00197119, 0.001914565, 0.001797253, 0.001768383", \
                        "0.001870135, 0.001890751, 0.001903767, 0.001915146, 0.001922916, 0.001932946, 0.001945883, 0.001952588, 0.001963771, 0.00197187, 0.001977501, 0.001944858, 0.001814858, 0.001778057" \
                    );
                }
                related_pin : "B";
                rise_transition ("del_13x14_nand2_1") {
                    values ( \
                        "0.02061465, 0.02493619, 0.02924586, 0.03491643, 0.04058377, 0.05190129, 0.08168074, 0.1114336, 0.189722, 0.2679712, 0.4739341, 0.6798484, 1.221962, 1.764018", \
                        "0.02060285, 0.0249342, 0.02925371, 0.03493411, 0.04062943, 0.05195138, 0.08171853, 0.1114704, 0.1897589, 0.2680048, 0.473969, 0.6798825, 1.221996, 1.764051", \
                        "0.02262963, 0.02637313, 0.03023692, 0.0354677, 0.04081984, 0.05194258, 0.08182419, 0.1115764, 0.1898449, 0.2680986, 0.4740529, 0.6799632, 1.222074, 1.764129", \
                        "0.02895444, 0.03201056, 0.03525322, 0.03974205, 0.04441972, 0.05426132, 0.08218626, 0.1116297, 0.1899245, 0.2682157, 0.4741475, 0.6800608, 1.22217, 1.764222", \
                        "0.03474086, 0.03862852, 0.04215959, 0.04616395, 0.05028046, 0.0590711, 0.08482169, 0.1122873, 0.1899428, 0.2682586, 0.4742683, 0.6801551, 1.222266, 1.764318", \
                        "0.0467404, 0.05161545, 0.05599235, 0.06124972, 0.06605806, 0.07476646, 0.09636453, 0.1205692, 0.1916325, 0.2682489, 0.4743353, 0.6804311, 1.222491, 1.76453", \
                        "0.05733019, 0.06316065, 0.06835321, 0.07450866, 0.08009999, 0.09012922, 0.1122999, 0.1336536, 0.1986349, 0.2707148, 0.4743657, 0.6804688, 1.222716, 1.764771", \
                        "0.0779878, 0.08583662, 0.09278013, 0.1009356, 0.1082515, 0.1211918, 0.1490738, 0.1719626, 0.227105, 0.2899555, 0.4774844, 0.6805322, 1.222949, 1.765346", \
                        "0.09529659, 0.1049212, 0.1134434, 0.1233917, 0.1323725, 0.1480387, 0.1811336, 0.2077983, 0.2648535, 0.3203482, 0.4924627, 0.6842144, 1.223034, 1.765452", \
                        "0.1126611, 0.1240803, 0.1342317, 0.1461265, 0.156757, 0.1753831, 0.2144625, 0.2453395, 0.3098817, 0.3635101, 0.5199678, 0.699723, 1.223043, 1.765405", \
                        "0.1282988, 0.1412776, 0.1528137, 0.166422, 0.1786144, 0.1999568, 0.2446242, 0.279517, 0.3514348, 0.4096489, 0.5550466, 0.72385, 1.226321, 1.765621", \
                        "0.142668, 0.1570455, 0.1698655, 0.1849481, 0.1985761, 0.2224105, 0.27232, 0.3112157, 0.3904161, 0.4534726, 0.5956233, 0.7543332, 1.237073, 1.765677", \
                        "0.1561563, 0.1717604, 0.1857241, 0.2022689, 0.2171095, 0.2432899, 0.2978822, 0.3409537, 0.4271599, 0.4948888, 0.6398464, 0.7897849, 1.253935, 1.769037" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
