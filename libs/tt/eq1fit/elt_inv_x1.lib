/* elt_inv_x1_eq1fit_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x1_eq1fit_tt") {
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
    lu_table_template ("del_15x17_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.008031797, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.03603948, 0.04665575, 0.0678883, 0.1245862, 0.181284");
    }
    cell ("elt_inv_x1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (11 and 55 of 288), 13 x 13 (2 and 7 of 1152), 15 x 17 (0 and 0 of 1792) */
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00952062; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.000% rise, +0.000% fall */
            capacitance : 0.003281122;
            fall_capacitance : 0.00328107;
            rise_capacitance : 0.003281122;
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
                cell_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.007612482, 0.008387147, 0.009005831, 0.01059259, 0.01213295, 0.01415671, 0.01616304, 0.01814404, 0.02013943, 0.02545391, 0.03075993, 0.04135971, 0.05550349, 0.0696433, 0.09791825, 0.173413, 0.2489048", \
                        "0.008913563, 0.00995347, 0.01086175, 0.01289465, 0.01454172, 0.01656752, 0.01857657, 0.02057592, 0.02256915, 0.02787708, 0.03315734, 0.0437594, 0.05790492, 0.07204542, 0.1003215, 0.1758157, 0.2513093", \
                        "0.009802323, 0.0110618, 0.01216237, 0.01461949, 0.01665422, 0.01898713, 0.02101128, 0.023009, 0.0250016, 0.03030929, 0.03560604, 0.04616511, 0.06030946, 0.07445076, 0.1027263, 0.1782226, 0.2537149", \
                        "0.0110381, 0.01271716, 0.01418783, 0.01746896, 0.02017275, 0.02325461, 0.02594726, 0.02836996, 0.03059293, 0.03595132, 0.04124024, 0.05181347, 0.0658692, 0.08000678, 0.1082795, 0.1837718, 0.2592625", \
                        "0.01164112, 0.01365961, 0.01543688, 0.01940845, 0.02267803, 0.02641279, 0.02964915, 0.0325553, 0.03521585, 0.04147509, 0.04691191, 0.05746534, 0.07156464, 0.0855773, 0.1138422, 0.1893267, 0.2648147", \
                        "0.01177143, 0.01446497, 0.01683177, 0.0221269, 0.02648892, 0.03143591, 0.03572679, 0.0395964, 0.04310228, 0.05131764, 0.05840176, 0.07049308, 0.0846332, 0.0987063, 0.1267056, 0.202152, 0.2776285", \
                        "0.01090699, 0.01416949, 0.01703214, 0.0234392, 0.02871533, 0.0347031, 0.03989448, 0.04452452, 0.04874778, 0.0586506, 0.06713353, 0.08146677, 0.09764234, 0.1118149, 0.1399365, 0.2150146, 0.2904575", \
                        "0.006886474, 0.01126358, 0.01509409, 0.02365709, 0.03070238, 0.03869115, 0.04560299, 0.05176727, 0.05737338, 0.07043775, 0.08162061, 0.1006334, 0.1216365, 0.1396365, 0.170214, 0.2452489, 0.3201332", \
                        "0.001219691, 0.00654806, 0.01121118, 0.02161459, 0.03016369, 0.03984014, 0.04820828, 0.0556657, 0.06244872, 0.07822311, 0.09170666, 0.1144479, 0.1396881, 0.1611859, 0.1975982, 0.2754653, 0.3505629", \
                        "-0.01514177, -0.007964202, -0.00168329, 0.01231249, 0.02379088, 0.03676437, 0.04796396, 0.05793009, 0.06697963, 0.08800892, 0.10592, 0.1360641, 0.1692103, 0.1974259, 0.245213, 0.3428361, 0.4202969", \
                        "-0.03408282, -0.02536952, -0.01773015, -0.0006967896, 0.0132712, 0.02904752, 0.04265793, 0.05476208, 0.06573245, 0.09120909, 0.1128826, 0.1493048, 0.1892565, 0.2231807, 0.2801928, 0.3969623, 0.4877277", \
                        "-0.05774325, -0.04750416, -0.03851612, -0.01843528, -0.001944816, 0.01668609, 0.03275812, 0.04704303, 0.06000058, 0.0900192, 0.1155301, 0.1583287, 0.2051828, 0.244926, 0.3115699, 0.4475191, 0.5528582", \
                        "-0.08266022, -0.0710972, -0.0609271, -0.0381446, -0.01939606, 0.001819314, 0.02010143, 0.03637238, 0.05109417, 0.08526576, 0.1142372, 0.1628243, 0.2159322, 0.2609084, 0.3362649, 0.4895175, 0.6079847", \
                        "-0.1084689, -0.09572297, -0.08448568, -0.05924368, -0.03844497, -0.01488782, 0.00545228, 0.0235122, 0.03989423, 0.07785917, 0.1100821, 0.164002, 0.2229054, 0.2727311, 0.3560881, 0.5248505, 0.655799", \
                        "-0.1349269, -0.1211114, -0.108904, -0.08142468, -0.05873211, -0.03299139, -0.0107629, 0.0089987, 0.02691856, 0.06845026, 0.1036692, 0.162584, 0.2269208, 0.2813162, 0.3721526, 0.5558561, 0.6974796" \
                    );
                }
                cell_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.0224321, 0.02603629, 0.02957066, 0.03877389, 0.04773961, 0.05945996, 0.07098742, 0.08238361, 0.09368755, 0.1235914, 0.1532578, 0.2122585, 0.2907301, 0.3690542, 0.5255213, 0.9429744, 1.360285", \
                        "0.02502686, 0.02849159, 0.03191209, 0.04089764, 0.04973266, 0.06138176, 0.072901, 0.08431856, 0.0956586, 0.1256798, 0.1554559, 0.214625, 0.2932429, 0.3716617, 0.5282426, 0.945823, 1.363188", \
                        "0.02789122, 0.03127215, 0.03462273, 0.04346498, 0.05219951, 0.0637485, 0.07521077, 0.08660594, 0.09794101, 0.127989, 0.1578162, 0.2170875, 0.295811, 0.3743049, 0.530982, 0.9486807, 1.366094", \
                        "0.03484695, 0.03809778, 0.04134518, 0.04997965, 0.05856296, 0.06995998, 0.08130261, 0.09260437, 0.1038665, 0.1338489, 0.1636832, 0.2230445, 0.3019057, 0.3805162, 0.537361, 0.9552856, 1.372801", \
                        "0.04149129, 0.04516666, 0.0483378, 0.0568271, 0.06530961, 0.07660305, 0.08786507, 0.099102, 0.1103132, 0.140167, 0.1699351, 0.229285, 0.3081913, 0.3868636, 0.5438189, 0.9619192, 1.379524", \
                        "0.05374969, 0.05867626, 0.06305655, 0.07305351, 0.08138296, 0.09251042, 0.1036441, 0.1147761, 0.1259015, 0.155572, 0.1851959, 0.2443115, 0.3231787, 0.4018755, 0.5589427, 0.9773066, 1.395072", \
                        "0.06423801, 0.07015647, 0.0754046, 0.0873174, 0.09732349, 0.1087629, 0.1198004, 0.1308525, 0.1419548, 0.171456, 0.200977, 0.2599661, 0.3385882, 0.4172556, 0.5743225, 0.9928121, 1.410686", \
                        "0.08475961, 0.09260157, 0.09954814, 0.1152636, 0.1283701, 0.1434067, 0.1565855, 0.1684789, 0.1794398, 0.2087362, 0.2380815, 0.296825, 0.3752521, 0.4536475, 0.6103913, 1.028895, 1.446887", \
                        "0.1025097, 0.1119042, 0.120248, 0.1391568, 0.1549174, 0.172953, 0.1887058, 0.2028586, 0.2158243, 0.2464471, 0.2756552, 0.3341944, 0.4124332, 0.4906897, 0.6472081, 1.065314, 1.483322", \
                        "0.1386918, 0.150725, 0.1615229, 0.1862513, 0.2070071, 0.2308054, 0.2515664, 0.2701812, 0.2871674, 0.327006, 0.3613394, 0.421104, 0.4989733, 0.5769697, 0.7331509, 1.150428, 1.567899", \
                        "0.1717341, 0.1856598, 0.1982509, 0.2273748, 0.2520634, 0.280535, 0.305448, 0.3277944, 0.348203, 0.3959503, 0.4369799, 0.5067337, 0.5861069, 0.6638732, 0.8197057, 1.236493, 1.65353", \
                        "0.2078825, 0.2234984, 0.2376905, 0.2708115, 0.2991645, 0.3320963, 0.3610473, 0.3870947, 0.4109115, 0.4666746, 0.5145403, 0.5956532, 0.6856817, 0.764455, 0.9199149, 1.336076, 1.752855", \
                        "0.2427797, 0.2597779, 0.2752866, 0.3116695, 0.3430459, 0.3797301, 0.4121293, 0.4413807, 0.4681831, 0.5310546, 0.5850602, 0.6765034, 0.7776756, 0.864382, 1.020414, 1.436045, 1.852492", \
                        "0.2768455, 0.2950249, 0.3116477, 0.3508064, 0.3847628, 0.4246613, 0.4600969, 0.4921648, 0.521618, 0.590897, 0.6504742, 0.751374, 0.8629177, 0.9582427, 1.121152, 1.536211, 1.9523", \
                        "0.3103034, 0.3295307, 0.3471385, 0.3887327, 0.4249398, 0.4676699, 0.5057495, 0.5403481, 0.5721928, 0.6472637, 0.7119893, 0.8216989, 0.9428732, 1.046334, 1.221476, 1.636573, 2.052395" \
                    );
                }
                fall_transition ("del_15x17_inv_1") {
                    values ( \
                        "0.003288732, 0.003818915, 0.004404138, 0.006108904, 0.007945534, 0.01053013, 0.01311564, 0.01571162, 0.01829252, 0.0251835, 0.03207522, 0.04586486, 0.06427202, 0.08268161, 0.1194985, 0.217814, 0.3161299", \
                        "0.00447867, 0.005175551, 0.005807216, 0.007161916, 0.008711685, 0.01095161, 0.01331194, 0.01575938, 0.018282, 0.02518457, 0.03208595, 0.04587323, 0.06428654, 0.08269397, 0.1195107, 0.2178239, 0.3161401", \
                        "0.005446206, 0.006241191, 0.006965351, 0.008658758, 0.0100149, 0.01198657, 0.01412765, 0.01637842, 0.01871626, 0.0252437, 0.03208326, 0.04589579, 0.06430179, 0.08270484, 0.1195186, 0.2178358, 0.3161499", \
                        "0.007512487, 0.008504375, 0.009399508, 0.01148205, 0.01327744, 0.01538491, 0.01719798, 0.01905342, 0.02103717, 0.02676377, 0.03291067, 0.0459758, 0.06432356, 0.08274879, 0.1195582, 0.2178618, 0.3161717", \
                        "0.009399394, 0.01057149, 0.01161797, 0.01403252, 0.01610176, 0.01851344, 0.02067196, 0.02264767, 0.02442215, 0.02944398, 0.03499889, 0.04709876, 0.0644802, 0.08278946, 0.1195981, 0.2178948, 0.316199", \
                        "0.01330813, 0.01483561, 0.01617585, 0.01923968, 0.0218352, 0.02486056, 0.02755495, 0.02998421, 0.03224404, 0.03764621, 0.0423846, 0.05254842, 0.06787587, 0.08439801, 0.1198228, 0.2179535, 0.3162781", \
                        "0.01684156, 0.01866571, 0.02026874, 0.02388386, 0.02694043, 0.03047031, 0.03358914, 0.03643149, 0.03906875, 0.04528897, 0.05078912, 0.06041432, 0.07389527, 0.08893992, 0.1217484, 0.2180371, 0.3163648", \
                        "0.02419513, 0.02659811, 0.02870262, 0.03340509, 0.0373383, 0.04185011, 0.04581105, 0.04942244, 0.05272918, 0.06060261, 0.06751999, 0.07936424, 0.09288775, 0.1052763, 0.1332151, 0.2204148, 0.3166304", \
                        "0.03091426, 0.0338096, 0.03633162, 0.04195888, 0.04662396, 0.05196593, 0.05664747, 0.06087445, 0.06476599, 0.07398235, 0.08204142, 0.09591465, 0.1115701, 0.1252881, 0.150216, 0.2292244, 0.3191296", \
                        "0.04505737, 0.04889886, 0.05223543, 0.05964364, 0.06572829, 0.07266135, 0.07871466, 0.08417132, 0.08917069, 0.100937, 0.1111892, 0.1288138, 0.1486607, 0.1659486, 0.1955996, 0.263641, 0.3416027", \
                        "0.0580561, 0.0627172, 0.06675634, 0.07569146, 0.08301254, 0.09130236, 0.09850202, 0.1049592, 0.1108932, 0.1248115, 0.1368852, 0.1575994, 0.1808986, 0.2011238, 0.2358953, 0.3091491, 0.3772995", \
                        "0.07213511, 0.07761622, 0.08237839, 0.09291429, 0.1014937, 0.1111839, 0.1195719, 0.1270756, 0.133932, 0.1500033, 0.1638882, 0.1877202, 0.2144774, 0.2375575, 0.2773238, 0.3607748, 0.4280866", \
                        "0.08554762, 0.09175684, 0.09717355, 0.1091537, 0.1189097, 0.1298879, 0.1393476, 0.147786, 0.1555188, 0.1735411, 0.1891003, 0.2156682, 0.2454798, 0.27129, 0.3154067, 0.4078992, 0.4820104", \
                        "0.09846514, 0.1053331, 0.1113425, 0.1246828, 0.1355321, 0.1477135, 0.1581964, 0.1675348, 0.1760425, 0.195868, 0.2129681, 0.2421078, 0.2746896, 0.3028354, 0.3510425, 0.4521814, 0.5323695", \
                        "0.1110472, 0.1184681, 0.1250193, 0.1396277, 0.1514868, 0.1648431, 0.1762855, 0.1864578, 0.1957366, 0.2172681, 0.2357931, 0.2672902, 0.3024126, 0.3327834, 0.3847796, 0.4934334, 0.5800885" \
                    );
                }
                receiver_capacitance1_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.002655223, 0.002662058, 0.002667915, 0.002683397, 0.002697702, 0.00271321, 0.00272554, 0.002735469, 0.00274358, 0.002759237, 0.002769535, 0.002782131, 0.002791324, 0.002796711, 0.002802735, 0.002809088, 0.002811554", \
                        "0.002717847, 0.002721951, 0.002725368, 0.002732205, 0.002736974, 0.002745119, 0.002752326, 0.002758447, 0.002763697, 0.002774548, 0.002782249, 0.002792325, 0.002800154, 0.002804932, 0.002810448, 0.00282496, 0.002818847", \
                        "0.002748718, 0.002751617, 0.002754055, 0.002758857, 0.002762074, 0.002764689, 0.002768358, 0.002772516, 0.002776162, 0.002784018, 0.002789907, 0.002798049, 0.002804734, 0.002808972, 0.002814013, 0.002819687, 0.002821993", \
                        "0.002783097, 0.002784711, 0.002786112, 0.002788916, 0.002790857, 0.002792405, 0.002793235, 0.002793713, 0.002793719, 0.00279724, 0.002800725, 0.002805965, 0.002810714, 0.002813958, 0.002818068, 0.002823033, 0.002825156", \
                        "0.002800003, 0.00280102, 0.002801927, 0.002803748, 0.002805073, 0.002806076, 0.002806638, 0.002806882, 0.002806869, 0.002806078, 0.002807269, 0.002810884, 0.002814374, 0.002816899, 0.002820276, 0.002824631, 0.002826585", \
                        "0.002819021, 0.002819339, 0.002819633, 0.002820315, 0.002820843, 0.002821272, 0.002821527, 0.002821647, 0.002821659, 0.00282111, 0.002820193, 0.002817844, 0.00281958, 0.002823782, 0.002823311, 0.002826567, 0.002828184", \
                        "0.002828271, 0.002828308, 0.002829489, 0.002828548, 0.002828718, 0.002828863, 0.002828947, 0.002828974, 0.002830415, 0.002828419, 0.002827693, 0.00282587, 0.002822892, 0.002823708, 0.002825231, 0.002827701, 0.002829044", \
                        "0.002838599, 0.002838412, 0.002838246, 0.002837948, 0.002837708, 0.002837489, 0.002837298, 0.002837123, 0.002836953, 0.002836429, 0.002835886, 0.002834721, 0.002832741, 0.002830601, 0.002827982, 0.002829349, 0.002830232", \
                        "0.002843516, 0.002843266, 0.002843956, 0.002842579, 0.002842194, 0.00284184, 0.002841541, 0.002841278, 0.00284104, 0.002840496, 0.002842486, 0.00283909, 0.002837533, 0.002835972, 0.002832761, 0.002830424, 0.002831005", \
                        "0.002848914, 0.002848659, 0.002848415, 0.002847881, 0.00284742, 0.00284696, 0.002846559, 0.002846203, 0.002845881, 0.002845238, 0.002844705, 0.002843816, 0.00284267, 0.002841619, 0.002839628, 0.002834817, 0.002832182", \
                        "0.002851867, 0.002851607, 0.002851358, 0.002850802, 0.002850304, 0.002849781, 0.002849318, 0.002848905, 0.002848519, 0.002847765, 0.00284718, 0.002846289, 0.002845298, 0.002844448, 0.002842938, 0.002838861, 0.002835682", \
                        "0.002853948, 0.002853713, 0.002853488, 0.002852969, 0.002852498, 0.00285199, 0.002851533, 0.002851116, 0.002850731, 0.002849957, 0.002849309, 0.002850172, 0.002847183, 0.002846343, 0.002844996, 0.002841561, 0.002839032", \
                        "0.002855251, 0.002855039, 0.002854835, 0.002854361, 0.002853924, 0.002853443, 0.002853005, 0.002852602, 0.002852227, 0.002851452, 0.002850797, 0.002849719, 0.002850724, 0.002847854, 0.002846483, 0.002843474, 0.002845911", \
                        "0.002856143, 0.00285595, 0.002855764, 0.002855328, 0.002854923, 0.002854471, 0.002854055, 0.002853668, 0.002853307, 0.002853395, 0.002851897, 0.002850813, 0.002849794, 0.00284898, 0.002847682, 0.002844906, 0.002845843", \
                        "0.002856793, 0.002856616, 0.002856444, 0.002856041, 0.002855663, 0.002855238, 0.002854843, 0.002854475, 0.002854128, 0.002853389, 0.002852749, 0.002851673, 0.002850677, 0.002849873, 0.002848614, 0.002846052, 0.002846687" \
                    );
                }
                receiver_capacitance1_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.00225783, 0.002322075, 0.002372296, 0.002463767, 0.002518298, 0.002562476, 0.002592367, 0.002603487, 0.002617195, 0.002639861, 0.00265259, 0.002666309, 0.002675254, 0.002680135, 0.002685313, 0.00269048, 0.002692409", \
                        "0.00237034, 0.002408257, 0.002441334, 0.002507442, 0.002550506, 0.002587455, 0.002611191, 0.002627389, 0.002638973, 0.002657573, 0.002664549, 0.002677213, 0.002685535, 0.002690096, 0.002694949, 0.002706987, 0.002701622", \
                        "0.002456558, 0.002477338, 0.002497815, 0.00254366, 0.002577047, 0.002606424, 0.002626424, 0.002640455, 0.002650701, 0.002667651, 0.002676791, 0.002682834, 0.002690498, 0.002694727, 0.002699248, 0.002703793, 0.0027055", \
                        "0.002598847, 0.00259624, 0.002598253, 0.002611464, 0.002625911, 0.002641903, 0.002654042, 0.002663236, 0.002670309, 0.002682767, 0.002689995, 0.002697411, 0.002696869, 0.002700337, 0.002704099, 0.00270794, 0.002709397", \
                        "0.002696049, 0.002679897, 0.002671156, 0.002663668, 0.00266505, 0.002671203, 0.002676835, 0.0026818, 0.002685997, 0.002694102, 0.002699214, 0.002704848, 0.002707993, 0.002703864, 0.002706887, 0.002710038, 0.00271125", \
                        "0.002822746, 0.002797762, 0.00277935, 0.00274814, 0.002732732, 0.002722688, 0.002717907, 0.002716577, 0.002715561, 0.002715184, 0.002715819, 0.002717145, 0.00271809, 0.002718328, 0.002711385, 0.002712996, 0.002713657", \
                        "0.00290373, 0.002868228, 0.00284496, 0.002807563, 0.002784951, 0.00276537, 0.0027537, 0.00274545, 0.002739939, 0.002733027, 0.002729733, 0.002724547, 0.002725582, 0.002724745, 0.002723339, 0.002715345, 0.002715414", \
                        "0.003054966, 0.002993901, 0.002953406, 0.002891647, 0.002858039, 0.002831286, 0.00281371, 0.00280075, 0.002790735, 0.00277255, 0.002761409, 0.002751073, 0.00274277, 0.002738644, 0.002734013, 0.002728043, 0.002718821", \
                        "0.003178931, 0.003099223, 0.003044846, 0.002959353, 0.002913914, 0.0028765, 0.002853439, 0.00283721, 0.002824941, 0.002802523, 0.002787886, 0.002769898, 0.00275829, 0.002751128, 0.002743294, 0.002734463, 0.002730023", \
                        "0.003395588, 0.003293481, 0.00321872, 0.003093522, 0.003022332, 0.002964553, 0.002927844, 0.002902368, 0.002883588, 0.002851049, 0.00283115, 0.002808371, 0.002787135, 0.002774908, 0.00276192, 0.002746298, 0.002739632", \
                        "0.003545762, 0.003438911, 0.003355403, 0.003206167, 0.003116622, 0.003041766, 0.002993342, 0.002959324, 0.002934143, 0.002890544, 0.002864405, 0.002833661, 0.002810484, 0.002795565, 0.002776968, 0.002756575, 0.002747482", \
                        "0.003659142, 0.003565966, 0.003479155, 0.003315914, 0.003211814, 0.003121637, 0.003061894, 0.003019436, 0.002987693, 0.002932248, 0.002898907, 0.002860244, 0.002832322, 0.002815025, 0.002793306, 0.002767369, 0.002755626", \
                        "0.003689025, 0.003657692, 0.003579319, 0.00340831, 0.003295103, 0.003193541, 0.003124631, 0.003074955, 0.003037465, 0.002971312, 0.002931701, 0.002884641, 0.002851506, 0.002831601, 0.002807288, 0.002777271, 0.002763181", \
                        "0.003694244, 0.003687581, 0.003656457, 0.003486647, 0.003368352, 0.003258614, 0.003182382, 0.003126611, 0.003084109, 0.003008319, 0.002961932, 0.002907796, 0.002869344, 0.002846607, 0.002819606, 0.002785283, 0.002770297", \
                        "0.00369561, 0.003694155, 0.003685853, 0.003555262, 0.003433019, 0.003317688, 0.003235717, 0.00317486, 0.003128014, 0.003043569, 0.002991372, 0.002930055, 0.00288638, 0.002860701, 0.002830795, 0.002793803, 0.002776219" \
                    );
                }
                receiver_capacitance2_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.002617674, 0.002624546, 0.002629344, 0.00263519, 0.002636304, 0.002635321, 0.002633487, 0.002631544, 0.002629727, 0.002625796, 0.002622989, 0.002619409, 0.002616727, 0.002615138, 0.00261335, 0.002611444, 0.002610696", \
                        "0.00269176, 0.002679765, 0.002672151, 0.002660798, 0.002654682, 0.002648537, 0.002644033, 0.002640472, 0.002637551, 0.002631781, 0.002627847, 0.002622855, 0.002619079, 0.002616813, 0.002614231, 0.002611661, 0.002610349", \
                        "0.002773707, 0.002742687, 0.002722787, 0.00269313, 0.002677664, 0.002665896, 0.002657683, 0.002651785, 0.002647265, 0.002638953, 0.002633594, 0.002626984, 0.002622049, 0.002619092, 0.002615713, 0.002612062, 0.002610618", \
                        "0.002974936, 0.002899541, 0.002850806, 0.002777899, 0.002740193, 0.002711276, 0.002693719, 0.002681786, 0.002673361, 0.002657813, 0.002648489, 0.002637568, 0.002629696, 0.002625049, 0.002619789, 0.002614132, 0.002611902", \
                        "0.003166329, 0.003054557, 0.002980084, 0.002866562, 0.002807168, 0.002761374, 0.00273336, 0.00271449, 0.002700955, 0.002678353, 0.002664588, 0.002648914, 0.002637933, 0.002631551, 0.002624369, 0.002616654, 0.002613599", \
                        "0.003509438, 0.003371959, 0.003253127, 0.003064567, 0.002961035, 0.002879188, 0.002828432, 0.002793899, 0.002768901, 0.002726906, 0.002702793, 0.002676232, 0.002657546, 0.002646934, 0.002635123, 0.002622665, 0.002617756", \
                        "0.00364569, 0.003580891, 0.003488644, 0.003245706, 0.00310611, 0.002993594, 0.002922374, 0.002873389, 0.002837366, 0.002777229, 0.002742243, 0.002703485, 0.002677694, 0.002662603, 0.002646066, 0.002628768, 0.002622002", \
                        "0.003693144, 0.003688641, 0.0036764, 0.003582552, 0.003421965, 0.00323646, 0.003125289, 0.003048285, 0.00299102, 0.002891979, 0.002833556, 0.002767873, 0.002723394, 0.002698639, 0.002671615, 0.002642942, 0.002631845", \
                        "0.003697657, 0.003697472, 0.003696476, 0.003679155, 0.00361878, 0.003473703, 0.003319662, 0.003209533, 0.00313361, 0.003001885, 0.0029225, 0.002831851, 0.002769633, 0.002734568, 0.002696625, 0.002657197, 0.002641739", \
                        "0.003700555, 0.003700686, 0.003700807, 0.003700856, 0.003698529, 0.003681177, 0.003633727, 0.003554685, 0.003457669, 0.003236118, 0.003114035, 0.002973811, 0.002874364, 0.002817217, 0.002754304, 0.002689406, 0.002664536", \
                        "0.003701126, 0.003701292, 0.003701446, 0.003701802, 0.003702024, 0.003701032, 0.003694425, 0.00367563, 0.003639896, 0.003474348, 0.003298458, 0.003106204, 0.002974735, 0.002897637, 0.002811511, 0.002721308, 0.002686643", \
                        "0.003701225, 0.003701384, 0.003701536, 0.003701902, 0.00370222, 0.003702522, 0.003702242, 0.003699836, 0.003692625, 0.003630829, 0.003506463, 0.003252614, 0.003084126, 0.002986779, 0.002876065, 0.002757997, 0.002712012", \
                        "0.003701237, 0.003701383, 0.003701523, 0.003701866, 0.003702175, 0.00370253, 0.003702799, 0.003702747, 0.003701685, 0.003683643, 0.003624929, 0.00341043, 0.003187912, 0.003071646, 0.00293873, 0.002794312, 0.002737402", \
                        "0.00370125, 0.003701383, 0.003701513, 0.00370183, 0.003702121, 0.003702464, 0.003702769, 0.003703009, 0.003703047, 0.003698557, 0.003675164, 0.00353826, 0.003296406, 0.003152928, 0.002999439, 0.002830154, 0.002762699", \
                        "0.003701222, 0.003701344, 0.003701464, 0.003701758, 0.003702031, 0.003702357, 0.003702653, 0.003702918, 0.003703133, 0.003702384, 0.003693961, 0.003617778, 0.003409934, 0.003234012, 0.003058181, 0.002865419, 0.00278768" \
                    );
                }
                receiver_capacitance2_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.003638141, 0.003436842, 0.003300602, 0.003087544, 0.002974125, 0.002886646, 0.002833712, 0.002798945, 0.002773812, 0.002732478, 0.002709308, 0.002684286, 0.002667902, 0.002658925, 0.002649361, 0.002639767, 0.002636166", \
                        "0.004047923, 0.003885067, 0.003688881, 0.003337902, 0.003168424, 0.003035718, 0.002954043, 0.002898954, 0.002859396, 0.002793737, 0.002756922, 0.002716099, 0.002689078, 0.00267417, 0.002658196, 0.002642248, 0.002635999", \
                        "0.004052072, 0.00401092, 0.003942953, 0.003633089, 0.003359069, 0.003179921, 0.003072235, 0.002998975, 0.002945955, 0.002857056, 0.002806211, 0.00275079, 0.002713375, 0.002692619, 0.002670301, 0.002647692, 0.002639148", \
                        "0.003934882, 0.003937131, 0.003934165, 0.003903087, 0.003811075, 0.00358181, 0.003355049, 0.003223619, 0.00314011, 0.003001582, 0.002921141, 0.002831515, 0.002771742, 0.002737841, 0.002701157, 0.002663747, 0.002649544", \
                        "0.003845745, 0.00386117, 0.003869711, 0.003876097, 0.003867013, 0.003814261, 0.003691454, 0.003520719, 0.003360708, 0.003142249, 0.003033631, 0.002912167, 0.002829483, 0.00278372, 0.002733011, 0.002681014, 0.002661199", \
                        "0.00372657, 0.003751431, 0.003769717, 0.00380066, 0.003815776, 0.003824952, 0.003825336, 0.003812501, 0.003777889, 0.003564466, 0.003313547, 0.003093052, 0.002961782, 0.002887332, 0.002806512, 0.002721725, 0.002689167", \
                        "0.003649041, 0.003684444, 0.003707608, 0.00374479, 0.003767179, 0.003786537, 0.003797895, 0.003805255, 0.003807794, 0.003774616, 0.003650391, 0.003295409, 0.003090485, 0.002989295, 0.002877964, 0.002762319, 0.002717334", \
                        "0.003501289, 0.003562276, 0.003602694, 0.0036647, 0.003697734, 0.003724326, 0.003741741, 0.003754534, 0.003764383, 0.003781814, 0.0037882, 0.003732821, 0.003470551, 0.003227084, 0.003038456, 0.002853411, 0.002781783", \
                        "0.00337884, 0.003458479, 0.003512785, 0.003598141, 0.003644235, 0.003680711, 0.003703638, 0.003719723, 0.003731848, 0.003754005, 0.003768292, 0.003780523, 0.00372818, 0.003555916, 0.003202449, 0.002942597, 0.002843882", \
                        "0.003163734, 0.00326579, 0.003340496, 0.00346558, 0.003536659, 0.003594328, 0.003630932, 0.0036563, 0.003674973, 0.003707326, 0.003727035, 0.003751206, 0.003769343, 0.003771454, 0.003665523, 0.003143972, 0.002984993", \
                        "0.003014244, 0.003121047, 0.003204506, 0.003353643, 0.003443085, 0.003517844, 0.003566222, 0.0036001, 0.003625187, 0.003668628, 0.003694603, 0.003725025, 0.003747891, 0.003762214, 0.003766869, 0.003419971, 0.003123136", \
                        "0.002901288, 0.002994422, 0.003081191, 0.003244342, 0.003348353, 0.003438448, 0.003498115, 0.003540493, 0.003572156, 0.003627458, 0.003660663, 0.003699056, 0.003726726, 0.003743769, 0.003764175, 0.003674459, 0.003324788", \
                        "0.002871661, 0.002902955, 0.002981289, 0.003152216, 0.003265345, 0.00336683, 0.003435669, 0.003485272, 0.00352269, 0.003588723, 0.003628709, 0.003675022, 0.003707943, 0.003727626, 0.003751462, 0.0037536, 0.003555989", \
                        "0.002866644, 0.002873268, 0.002904359, 0.00307409, 0.003192311, 0.003301982, 0.003378145, 0.003433849, 0.003476284, 0.003551963, 0.003598233, 0.003652142, 0.003690404, 0.003712943, 0.003739549, 0.003766725, 0.003689768", \
                        "0.002865398, 0.002866817, 0.002875084, 0.003005599, 0.003127775, 0.003243042, 0.00332495, 0.003385741, 0.003432528, 0.003516864, 0.003568955, 0.003630058, 0.00367355, 0.003699053, 0.003728593, 0.003763572, 0.003744691" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_15x17_inv_1") {
                    values ( \
                        "0.01535921, 0.01974789, 0.02413455, 0.03584157, 0.04753871, 0.06315625, 0.07877318, 0.09438997, 0.1100058, 0.1517051, 0.1934031, 0.2767994, 0.3881463, 0.4994932, 0.7221857, 1.316846, 1.91151", \
                        "0.01535982, 0.01974718, 0.0241368, 0.03584962, 0.04755898, 0.06317409, 0.07879153, 0.09440979, 0.1100233, 0.1517215, 0.1934211, 0.2768168, 0.3881638, 0.4995104, 0.7222028, 1.316863, 1.911526", \
                        "0.01536192, 0.01974965, 0.02413625, 0.03584828, 0.04755802, 0.06319073, 0.07881039, 0.09443002, 0.1100414, 0.1517418, 0.19344, 0.2768342, 0.3881815, 0.4995272, 0.7222198, 1.31688, 1.911543", \
                        "0.01662629, 0.02037311, 0.0243294, 0.03584784, 0.04755295, 0.06319162, 0.07882094, 0.0944524, 0.1100856, 0.1517895, 0.1934851, 0.2768729, 0.3882236, 0.4995666, 0.722258, 1.316919, 1.911582", \
                        "0.0193768, 0.02263991, 0.02618085, 0.036474, 0.04755956, 0.0631922, 0.0788221, 0.09445324, 0.1100837, 0.1518122, 0.1935352, 0.2769258, 0.3882678, 0.4996117, 0.7223007, 1.316959, 1.911622", \
                        "0.02629087, 0.03003129, 0.03272464, 0.04122665, 0.05083775, 0.06468813, 0.07930596, 0.09446207, 0.1100778, 0.1518101, 0.1935495, 0.2770089, 0.388373, 0.499701, 0.7224008, 1.317054, 1.911715", \
                        "0.03160727, 0.03588588, 0.03971755, 0.04800854, 0.05639507, 0.06889721, 0.08233996, 0.09646185, 0.111013, 0.151829, 0.1935448, 0.2770127, 0.3884807, 0.4997945, 0.7225031, 1.317151, 1.911807", \
                        "0.04232165, 0.04781765, 0.05262286, 0.06357645, 0.07288084, 0.08346719, 0.09470318, 0.1068128, 0.1196414, 0.1561886, 0.195064, 0.2770207, 0.3884829, 0.4998915, 0.7227383, 1.317384, 1.91202", \
                        "0.05129977, 0.05797401, 0.06378473, 0.07674474, 0.08753266, 0.1000768, 0.111096, 0.121661, 0.132955, 0.1660428, 0.2019655, 0.2790767, 0.3884568, 0.4999376, 0.7228324, 1.317623, 1.912268", \
                        "0.06803951, 0.07699143, 0.08483762, 0.1022091, 0.1163937, 0.1324609, 0.1464888, 0.159177, 0.1709537, 0.1994717, 0.229812, 0.2973459, 0.3966252, 0.5020535, 0.7228436, 1.317886, 1.912843", \
                        "0.08181871, 0.09249482, 0.1019547, 0.1231348, 0.140465, 0.1599287, 0.1767226, 0.1917287, 0.2054762, 0.2380257, 0.2667204, 0.3266626, 0.4171255, 0.5152612, 0.725027, 1.317921, 1.913014", \
                        "0.09595455, 0.1080884, 0.1189734, 0.1437967, 0.1642942, 0.1874062, 0.2072146, 0.2247896, 0.2407609, 0.2781889, 0.3106726, 0.3681773, 0.4501545, 0.5406752, 0.7382478, 1.318092, 1.913074", \
                        "0.1090771, 0.1222995, 0.1343383, 0.1620646, 0.1853259, 0.2116562, 0.2343347, 0.2543921, 0.2725567, 0.3146136, 0.3507964, 0.4132906, 0.4896663, 0.5737641, 0.7599997, 1.319386, 1.913098", \
                        "0.1215931, 0.1356905, 0.1485974, 0.1787825, 0.2043706, 0.2335956, 0.2588455, 0.2812231, 0.3014714, 0.3481698, 0.3880132, 0.4559492, 0.5334456, 0.6120554, 0.7881911, 1.32696, 1.913186", \
                        "0.1337351, 0.1485422, 0.1621788, 0.1943832, 0.2219823, 0.253813, 0.2813978, 0.3059888, 0.3281912, 0.3793421, 0.4226906, 0.496047, 0.5786026, 0.6541347, 0.821111, 1.340817, 1.91406" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
