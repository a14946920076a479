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
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (11 and 53 of 288), 13 x 13 (2 and 7 of 1152), 15 x 17 (0 and 0 of 1792) */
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
                        "0.00761242, 0.008387088, 0.00900577, 0.0105927, 0.01213294, 0.01415671, 0.01616304, 0.01814404, 0.02013943, 0.02545391, 0.03075993, 0.04135971, 0.05550349, 0.0696433, 0.09791825, 0.173413, 0.2489048", \
                        "0.008913278, 0.009953229, 0.01086167, 0.01289425, 0.01454163, 0.01656743, 0.01857654, 0.02057592, 0.02256915, 0.02787708, 0.03315734, 0.0437594, 0.05790492, 0.07204542, 0.1003215, 0.1758157, 0.2513093", \
                        "0.009802115, 0.01106141, 0.01216204, 0.01461965, 0.0166538, 0.01898723, 0.02101123, 0.02300886, 0.02500161, 0.03030929, 0.03560604, 0.04616511, 0.06030946, 0.07445076, 0.1027263, 0.1782226, 0.2537149", \
                        "0.01103774, 0.01271684, 0.01418688, 0.01746824, 0.02017262, 0.02325439, 0.02594633, 0.02836918, 0.03059192, 0.03595119, 0.04124001, 0.05181347, 0.0658692, 0.08000678, 0.1082795, 0.1837718, 0.2592625", \
                        "0.01164046, 0.01366833, 0.01544689, 0.01942023, 0.02269286, 0.02641139, 0.02964831, 0.03255408, 0.03521415, 0.04147521, 0.04691182, 0.05746535, 0.07156464, 0.0855773, 0.1138422, 0.1893267, 0.2648147", \
                        "0.0117794, 0.01447525, 0.01684255, 0.02214106, 0.026505, 0.03145798, 0.03575396, 0.03959689, 0.04310182, 0.05131694, 0.05840294, 0.0704952, 0.08463335, 0.0987063, 0.1267056, 0.202152, 0.2776285", \
                        "0.01091844, 0.01418271, 0.01704642, 0.02345499, 0.02873717, 0.03472759, 0.03991953, 0.04455458, 0.04874149, 0.0586508, 0.06713333, 0.08156552, 0.09764484, 0.1118143, 0.1399365, 0.2150146, 0.2904575", \
                        "0.006896952, 0.0112754, 0.01511052, 0.02367775, 0.03072878, 0.03871628, 0.04563475, 0.05180191, 0.05741367, 0.07048998, 0.08168355, 0.1006334, 0.1216334, 0.1396365, 0.1702126, 0.2452489, 0.3201332", \
                        "0.001231836, 0.00656507, 0.01123147, 0.02163915, 0.03019199, 0.03987433, 0.04825004, 0.05571062, 0.06249804, 0.07828201, 0.09176816, 0.1145371, 0.1396881, 0.1611925, 0.1975974, 0.2754656, 0.3505629", \
                        "-0.0151273, -0.007943464, -0.001659835, 0.01234079, 0.0238291, 0.03680318, 0.04800857, 0.05798152, 0.06703669, 0.0880731, 0.1059969, 0.1361601, 0.1693339, 0.1975816, 0.2452121, 0.3428363, 0.4202943", \
                        "-0.03406759, -0.02534455, -0.01770946, -0.0006730293, 0.01330559, 0.02909627, 0.04270872, 0.05481892, 0.06580398, 0.09128953, 0.1129848, 0.1494177, 0.1893714, 0.2233212, 0.2804413, 0.3969668, 0.4877419", \
                        "-0.05772247, -0.04748351, -0.0384965, -0.01840485, -0.00190251, 0.01673513, 0.03281592, 0.04711228, 0.06006686, 0.09010698, 0.1156354, 0.1584459, 0.2053297, 0.2450985, 0.3118162, 0.4475291, 0.5528591", \
                        "-0.08264692, -0.07107836, -0.06090428, -0.03811308, -0.01935013, 0.001857569, 0.02015902, 0.03642395, 0.05117945, 0.08534062, 0.1143403, 0.1629487, 0.2160944, 0.2610989, 0.3365214, 0.4895264, 0.6079581", \
                        "-0.1084506, -0.09570161, -0.08445346, -0.05921303, -0.03839894, -0.01483484, 0.005501761, 0.02358218, 0.03998587, 0.077949, 0.1101873, 0.1641351, 0.2230765, 0.2729257, 0.3563674, 0.5252875, 0.6557862", \
                        "-0.1349073, -0.1210809, -0.1088735, -0.08139315, -0.05868286, -0.03294472, -0.01069373, 0.00907514, 0.02701392, 0.0685401, 0.1037801, 0.1627623, 0.2271157, 0.2814984, 0.3724677, 0.5562764, 0.6980451" \
                    );
                }
                cell_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.02242629, 0.02603163, 0.02956727, 0.03877389, 0.04773961, 0.05945996, 0.07098742, 0.08238361, 0.09368755, 0.1235914, 0.1532578, 0.2122585, 0.2907301, 0.3690542, 0.5255213, 0.9429744, 1.360285", \
                        "0.02502642, 0.0284903, 0.03190935, 0.04088578, 0.04973137, 0.06138176, 0.072901, 0.08431856, 0.0956586, 0.1256798, 0.1554559, 0.214625, 0.2932429, 0.3716617, 0.5282426, 0.945823, 1.363188", \
                        "0.02789074, 0.03127043, 0.03462033, 0.04345873, 0.05217831, 0.06374157, 0.07521077, 0.08660594, 0.09794101, 0.127989, 0.1578162, 0.2170875, 0.295811, 0.3743049, 0.530982, 0.9486807, 1.366094", \
                        "0.03484712, 0.03809768, 0.04134434, 0.04997543, 0.05855477, 0.06990614, 0.0812581, 0.09257721, 0.1038578, 0.1338489, 0.1636832, 0.2230445, 0.3019057, 0.3805162, 0.537361, 0.9552856, 1.372801", \
                        "0.04149285, 0.04516768, 0.04833721, 0.05682379, 0.06530214, 0.07659082, 0.08784524, 0.09902153, 0.110254, 0.140145, 0.1699351, 0.229285, 0.3081913, 0.3868636, 0.5438189, 0.9619192, 1.379524", \
                        "0.05375131, 0.05867646, 0.0630572, 0.07305202, 0.08137907, 0.09250245, 0.103545, 0.1146843, 0.1258085, 0.1554787, 0.1851144, 0.2443061, 0.3231787, 0.4018755, 0.5589427, 0.9773066, 1.395072", \
                        "0.06424079, 0.0701578, 0.07540456, 0.0873165, 0.09732099, 0.1087568, 0.1196938, 0.130755, 0.1419548, 0.1713547, 0.2008826, 0.2598931, 0.3385953, 0.4172556, 0.5743225, 0.9928121, 1.410686", \
                        "0.08476234, 0.09260396, 0.09954933, 0.1152628, 0.1283676, 0.143287, 0.1564731, 0.1683675, 0.1793351, 0.2086306, 0.2379847, 0.2967257, 0.3751881, 0.453592, 0.6103913, 1.028895, 1.446887", \
                        "0.1025147, 0.1119074, 0.120251, 0.1391559, 0.1549194, 0.1729489, 0.188575, 0.2027351, 0.2157074, 0.2463311, 0.2755451, 0.3340863, 0.4123378, 0.4906304, 0.6472098, 1.065314, 1.483322", \
                        "0.1386996, 0.1507329, 0.1615272, 0.1862538, 0.2070081, 0.2307986, 0.2514373, 0.2700346, 0.2870317, 0.3268718, 0.3611999, 0.420989, 0.4988762, 0.5768885, 0.7330906, 1.150428, 1.567899", \
                        "0.1717454, 0.185669, 0.1982579, 0.2273772, 0.2520743, 0.2805308, 0.3052961, 0.3276328, 0.3480599, 0.3958107, 0.4368324, 0.5065818, 0.5859692, 0.6637732, 0.8196202, 1.236493, 1.65353", \
                        "0.2078933, 0.2235057, 0.2377014, 0.270815, 0.299169, 0.3320907, 0.3610389, 0.3869135, 0.4107504, 0.4665043, 0.5143722, 0.5955252, 0.6855312, 0.7643132, 0.9197658, 1.336076, 1.752855", \
                        "0.242795, 0.259788, 0.2752909, 0.3116694, 0.3430484, 0.3797222, 0.4121298, 0.4411935, 0.4679836, 0.530856, 0.5848902, 0.6763357, 0.7775266, 0.8642345, 1.020294, 1.435998, 1.852492", \
                        "0.2768584, 0.2950371, 0.311658, 0.3508223, 0.3847704, 0.4246602, 0.4600759, 0.4919288, 0.521409, 0.5906668, 0.6503031, 0.7512081, 0.8627467, 0.9580538, 1.120995, 1.536155, 1.9523", \
                        "0.3103137, 0.3295394, 0.3471513, 0.3887449, 0.4249441, 0.4676682, 0.505746, 0.5403489, 0.5719374, 0.6470404, 0.7117856, 0.8215009, 0.9427104, 1.046156, 1.221285, 1.636449, 2.05226" \
                    );
                }
                fall_transition ("del_15x17_inv_1") {
                    values ( \
                        "0.003289057, 0.003818979, 0.004404014, 0.006109592, 0.007945328, 0.01053013, 0.01311564, 0.01571162, 0.01829252, 0.0251835, 0.03207522, 0.04586486, 0.06427202, 0.08268161, 0.1194985, 0.217814, 0.3161299", \
                        "0.004479868, 0.005174248, 0.00580762, 0.007162112, 0.008712539, 0.01095282, 0.01331145, 0.01575938, 0.018282, 0.02518457, 0.03208595, 0.04587323, 0.06428654, 0.08269397, 0.1195107, 0.2178239, 0.3161401", \
                        "0.005445869, 0.006242008, 0.006965325, 0.008657057, 0.01001576, 0.0119865, 0.01412749, 0.01638065, 0.01871675, 0.0252437, 0.03208326, 0.04589579, 0.06430179, 0.08270484, 0.1195186, 0.2178358, 0.3161499", \
                        "0.00751277, 0.008506893, 0.009401182, 0.01148165, 0.01327736, 0.01538449, 0.01719475, 0.01905377, 0.02103888, 0.02676224, 0.03291103, 0.0459758, 0.06432356, 0.08274879, 0.1195582, 0.2178618, 0.3161717", \
                        "0.009399055, 0.01056826, 0.01160903, 0.01402056, 0.01608716, 0.01851218, 0.02067512, 0.02264356, 0.02441995, 0.02944303, 0.03499795, 0.04709913, 0.0644802, 0.08278946, 0.1195981, 0.2178948, 0.316199", \
                        "0.01330525, 0.01482647, 0.01616992, 0.01923042, 0.02182193, 0.02484727, 0.02753619, 0.02997987, 0.0322475, 0.03764832, 0.04238674, 0.05255001, 0.06787289, 0.08439801, 0.1198228, 0.2179535, 0.3162781", \
                        "0.01683171, 0.01865559, 0.02025672, 0.02387795, 0.02692007, 0.03045284, 0.03357856, 0.03642019, 0.03907413, 0.04529424, 0.05077894, 0.06035971, 0.07388787, 0.08893745, 0.1217484, 0.2180371, 0.3163648", \
                        "0.02418426, 0.02658955, 0.02869016, 0.03339881, 0.03731698, 0.04182916, 0.04579937, 0.04939534, 0.05271106, 0.06057998, 0.0674595, 0.07935947, 0.09287466, 0.1052722, 0.1332219, 0.2204148, 0.3166304", \
                        "0.03090505, 0.03379505, 0.03631366, 0.04194333, 0.04660198, 0.0519382, 0.05661918, 0.06085271, 0.06473314, 0.07395068, 0.08198254, 0.09586635, 0.1115558, 0.1252563, 0.1502167, 0.2292242, 0.3191296", \
                        "0.04504867, 0.04889159, 0.05222717, 0.05963066, 0.06571315, 0.07265318, 0.07870288, 0.08414353, 0.0891342, 0.1008995, 0.1111328, 0.128748, 0.1485918, 0.1658387, 0.1956062, 0.2636472, 0.3416085", \
                        "0.05803653, 0.06269541, 0.06674116, 0.07568014, 0.08298754, 0.09126043, 0.09846949, 0.1049322, 0.1108465, 0.124762, 0.136807, 0.1574982, 0.1808085, 0.2010043, 0.2356648, 0.3091372, 0.3773221", \
                        "0.07211891, 0.07758718, 0.08236223, 0.0928745, 0.1014572, 0.11115, 0.1195319, 0.1270204, 0.1338815, 0.1499361, 0.1638369, 0.1876658, 0.2143817, 0.2374699, 0.2772035, 0.360725, 0.4281012", \
                        "0.08552703, 0.09172656, 0.09715168, 0.1091342, 0.1188719, 0.1298547, 0.1393158, 0.14777, 0.1554633, 0.1734933, 0.1890516, 0.2156302, 0.2453848, 0.2711493, 0.3152893, 0.4078538, 0.4821245", \
                        "0.0984446, 0.1053103, 0.1113146, 0.124634, 0.1354766, 0.147666, 0.1581451, 0.1674978, 0.1759856, 0.1958274, 0.2128753, 0.242021, 0.2745765, 0.3027246, 0.3508962, 0.4518022, 0.5324153", \
                        "0.1110105, 0.1184682, 0.125024, 0.1395958, 0.1514773, 0.1648014, 0.1762408, 0.1864333, 0.1956715, 0.2172085, 0.2357096, 0.2671958, 0.3023528, 0.3326932, 0.3845958, 0.4930888, 0.5796087" \
                    );
                }
                receiver_capacitance1_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.002650111, 0.002658497, 0.002666054, 0.002683397, 0.002697702, 0.00271321, 0.00272554, 0.002735469, 0.00274358, 0.002759237, 0.002769535, 0.002782131, 0.002791324, 0.002796711, 0.002802735, 0.002809088, 0.002811554", \
                        "0.002717606, 0.002721371, 0.002724428, 0.002728713, 0.002736494, 0.002745119, 0.002752326, 0.002758447, 0.002763697, 0.002774548, 0.002782249, 0.002792325, 0.002800154, 0.002804932, 0.002810448, 0.00282496, 0.002818847", \
                        "0.002748544, 0.002751199, 0.00275339, 0.002757563, 0.002757765, 0.002763537, 0.002768358, 0.002772516, 0.002776162, 0.002784018, 0.002789907, 0.002798049, 0.002804734, 0.002808972, 0.002814013, 0.002819687, 0.002821993", \
                        "0.00278324, 0.002784728, 0.002785969, 0.002788293, 0.002789713, 0.002785978, 0.002788625, 0.002790881, 0.00279286, 0.00279724, 0.002800725, 0.002805965, 0.002810714, 0.002813958, 0.002818068, 0.002823033, 0.002825156", \
                        "0.002800148, 0.002801075, 0.002801845, 0.002803366, 0.002804299, 0.002804875, 0.002805, 0.002800739, 0.002802057, 0.002804951, 0.002807269, 0.002810884, 0.002814374, 0.002816899, 0.002820276, 0.002824631, 0.002826585", \
                        "0.002819096, 0.002819364, 0.002819663, 0.002820248, 0.002820607, 0.002820821, 0.002816486, 0.002816738, 0.002816833, 0.002816819, 0.002816345, 0.002817649, 0.00281958, 0.002823782, 0.002823311, 0.002826567, 0.002828184", \
                        "0.002828384, 0.002828381, 0.002828732, 0.002828525, 0.002828609, 0.002828605, 0.002825165, 0.002825171, 0.002830415, 0.002824974, 0.002824587, 0.002823389, 0.002822729, 0.002823708, 0.002825231, 0.002827701, 0.002829044", \
                        "0.00283868, 0.002838464, 0.002838283, 0.002837921, 0.002837656, 0.002835112, 0.002834918, 0.002834747, 0.002834584, 0.002834165, 0.002833722, 0.002832813, 0.002831439, 0.002829992, 0.002827982, 0.002829349, 0.002830232", \
                        "0.002843616, 0.002843343, 0.002843107, 0.002842598, 0.002842204, 0.002841789, 0.002839772, 0.002839514, 0.002839285, 0.002838749, 0.002838272, 0.002837388, 0.002838079, 0.002835088, 0.002832719, 0.002830424, 0.002831005", \
                        "0.002848982, 0.002848703, 0.002848454, 0.00284788, 0.002847416, 0.002846906, 0.002845318, 0.002845528, 0.002844713, 0.002844072, 0.002843542, 0.002842662, 0.002841674, 0.002840779, 0.002839093, 0.002834817, 0.002832182", \
                        "0.002851949, 0.002851673, 0.002851419, 0.002850831, 0.002850337, 0.002849772, 0.002848306, 0.002847926, 0.002847603, 0.002846826, 0.002846254, 0.002845374, 0.002844429, 0.002843625, 0.00284221, 0.002838861, 0.002835682", \
                        "0.002854017, 0.002853767, 0.002853536, 0.002852984, 0.002852509, 0.002851959, 0.002851484, 0.002850214, 0.00284989, 0.002849125, 0.002848518, 0.002847531, 0.002846464, 0.002845675, 0.002844363, 0.002841561, 0.002839032", \
                        "0.002855317, 0.002855094, 0.002854885, 0.00285438, 0.002853937, 0.002853418, 0.002852962, 0.002851738, 0.002851422, 0.002850692, 0.002850082, 0.002849078, 0.002848071, 0.00284724, 0.002845914, 0.002843305, 0.002845911", \
                        "0.002856211, 0.002856009, 0.00285582, 0.002855358, 0.002854948, 0.002854461, 0.002854336, 0.002852831, 0.002852529, 0.002851825, 0.002851225, 0.002850247, 0.002849246, 0.002848417, 0.002847139, 0.002844617, 0.002845843", \
                        "0.002856862, 0.002856679, 0.002856506, 0.002856082, 0.002855701, 0.002855245, 0.002854836, 0.002854465, 0.00285337, 0.002852693, 0.002852114, 0.002851163, 0.002850165, 0.002851567, 0.002848093, 0.002845704, 0.002846665" \
                    );
                }
                receiver_capacitance1_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.00225781, 0.002321676, 0.002372286, 0.002463759, 0.002518295, 0.002562476, 0.002592367, 0.002603487, 0.002617195, 0.002639861, 0.00265259, 0.002666309, 0.002675254, 0.002680135, 0.002685313, 0.00269048, 0.002692409", \
                        "0.002370298, 0.002408221, 0.002441321, 0.002507421, 0.002551617, 0.002587443, 0.002613706, 0.002627389, 0.002638973, 0.002657573, 0.002664549, 0.002677213, 0.002685535, 0.002690096, 0.002694949, 0.002706987, 0.002701622", \
                        "0.00245654, 0.002477302, 0.002497776, 0.00254364, 0.00257652, 0.002606407, 0.002626412, 0.002641556, 0.002650696, 0.002667651, 0.002676791, 0.002682834, 0.002690498, 0.002694727, 0.002699248, 0.002703793, 0.0027055", \
                        "0.002598799, 0.002596205, 0.002598199, 0.002611431, 0.002625876, 0.002641886, 0.002654029, 0.00266322, 0.002670291, 0.00268276, 0.002689988, 0.002697411, 0.002696869, 0.002700337, 0.002704099, 0.00270794, 0.002709397", \
                        "0.002696026, 0.002680442, 0.002671731, 0.002664308, 0.002665807, 0.002671169, 0.002676798, 0.002682776, 0.002685983, 0.00269409, 0.002699211, 0.002704845, 0.002707993, 0.002703864, 0.002706887, 0.002710038, 0.00271125", \
                        "0.002823212, 0.002797987, 0.002779756, 0.002749041, 0.002733176, 0.002723414, 0.002718785, 0.002716557, 0.00271554, 0.002715161, 0.00271581, 0.002717683, 0.002718077, 0.002718328, 0.002711385, 0.002712996, 0.002713657", \
                        "0.002904131, 0.002868667, 0.002845347, 0.002807765, 0.002785169, 0.002766065, 0.002754009, 0.002746243, 0.002739861, 0.002733091, 0.002729637, 0.002726946, 0.002725598, 0.002724737, 0.002723339, 0.002715345, 0.002715414", \
                        "0.003055292, 0.002994221, 0.002953738, 0.002891592, 0.002858427, 0.002831772, 0.002814196, 0.002801312, 0.002791276, 0.002773272, 0.002762392, 0.002750451, 0.002742753, 0.002738615, 0.002733995, 0.002728043, 0.002718821", \
                        "0.00317927, 0.003099544, 0.003045175, 0.002959696, 0.002913499, 0.002876918, 0.002853875, 0.002837722, 0.002825526, 0.002803124, 0.00278861, 0.002770862, 0.002758312, 0.002751103, 0.002743541, 0.002734456, 0.002730023", \
                        "0.003395911, 0.003293777, 0.003219012, 0.003093803, 0.003022939, 0.002964869, 0.002928186, 0.002902751, 0.002884014, 0.00285152, 0.002831686, 0.002807268, 0.002788049, 0.002776025, 0.002761904, 0.002746291, 0.002739615", \
                        "0.00354614, 0.003439234, 0.003355715, 0.003206653, 0.003116927, 0.003042071, 0.002993624, 0.002959678, 0.002934535, 0.002890966, 0.002864877, 0.002834274, 0.002811186, 0.002796398, 0.002778087, 0.002756565, 0.002747474", \
                        "0.00365952, 0.003566361, 0.003479456, 0.003316184, 0.003212095, 0.003121907, 0.003062175, 0.003019738, 0.002988024, 0.002932596, 0.002899294, 0.002860739, 0.002832889, 0.002815678, 0.00279418, 0.002767364, 0.002755618", \
                        "0.003689181, 0.003658084, 0.003579742, 0.003408582, 0.003295382, 0.003194119, 0.003124897, 0.003075239, 0.003037771, 0.002971628, 0.002931552, 0.002885083, 0.002851997, 0.002832173, 0.002808052, 0.002777269, 0.002763173", \
                        "0.003694351, 0.003687762, 0.003656894, 0.003486936, 0.003368641, 0.003258879, 0.003182877, 0.00312689, 0.003084409, 0.003008622, 0.002962262, 0.00290893, 0.002869802, 0.002847128, 0.002820294, 0.002787834, 0.002770293", \
                        "0.003695709, 0.003694271, 0.00368611, 0.003555605, 0.003433324, 0.003317965, 0.003235992, 0.003175144, 0.003128315, 0.003043869, 0.002991694, 0.002930455, 0.002886817, 0.002861198, 0.002831445, 0.002794719, 0.002777002" \
                    );
                }
                receiver_capacitance2_fall ("del_15x17_inv_1") {
                    values ( \
                        "0.002618698, 0.00262526, 0.002629661, 0.00263519, 0.002636304, 0.002635321, 0.002633487, 0.002631544, 0.002629727, 0.002625796, 0.002622989, 0.002619409, 0.002616727, 0.002615138, 0.00261335, 0.002611444, 0.002610696", \
                        "0.002691811, 0.0026799, 0.002672386, 0.002661528, 0.002654675, 0.002648537, 0.002644033, 0.002640472, 0.002637551, 0.002631781, 0.002627847, 0.002622855, 0.002619079, 0.002616813, 0.002614231, 0.002611661, 0.002610349", \
                        "0.002773741, 0.002742784, 0.002722938, 0.002693403, 0.002678588, 0.002665884, 0.002657683, 0.002651785, 0.002647265, 0.002638953, 0.002633594, 0.002626984, 0.002622049, 0.002619092, 0.002615713, 0.002612062, 0.002610618", \
                        "0.002974913, 0.002899538, 0.002850835, 0.002778038, 0.002740465, 0.002712732, 0.002694672, 0.00268234, 0.002673331, 0.002657813, 0.002648489, 0.002637568, 0.002629696, 0.002625049, 0.002619789, 0.002614132, 0.002611902", \
                        "0.003166327, 0.003054553, 0.002980095, 0.002866637, 0.002807334, 0.002761651, 0.002733734, 0.002715829, 0.002701914, 0.002678359, 0.002664588, 0.002648914, 0.002637933, 0.002631551, 0.002624369, 0.002616654, 0.002613599", \
                        "0.003509468, 0.003371966, 0.003253127, 0.003064577, 0.002961079, 0.002879278, 0.002829532, 0.002795014, 0.002770006, 0.002727857, 0.00270369, 0.002676282, 0.002657546, 0.002646934, 0.002635123, 0.002622665, 0.002617756", \
                        "0.00364571, 0.003580918, 0.003488663, 0.003245715, 0.003106124, 0.002993637, 0.002923118, 0.002874194, 0.002837366, 0.00277798, 0.00274293, 0.002704109, 0.002677694, 0.002662603, 0.002646066, 0.002628768, 0.002622002", \
                        "0.00369313, 0.003688638, 0.003676402, 0.003582542, 0.003421938, 0.003236441, 0.003125548, 0.003048653, 0.002991439, 0.002892435, 0.00283402, 0.00276828, 0.00272369, 0.002698702, 0.002671615, 0.002642942, 0.002631845", \
                        "0.003697639, 0.00369746, 0.003696469, 0.003679157, 0.003618784, 0.003473683, 0.003319311, 0.003209602, 0.003133806, 0.003002186, 0.002922839, 0.002832218, 0.002769917, 0.002734761, 0.002696634, 0.002657197, 0.002641739", \
                        "0.003700542, 0.003700683, 0.003700801, 0.003700855, 0.003698529, 0.003681172, 0.003633343, 0.003554147, 0.003457192, 0.00323611, 0.003114176, 0.002974019, 0.002874567, 0.002817396, 0.002754426, 0.002689406, 0.002664536", \
                        "0.003701111, 0.003701278, 0.003701437, 0.003701798, 0.00370202, 0.003701031, 0.00369446, 0.003675524, 0.003639637, 0.003473978, 0.003298372, 0.003106319, 0.002974891, 0.002897803, 0.002811668, 0.002721308, 0.002686643", \
                        "0.003701213, 0.003701374, 0.003701529, 0.003701899, 0.003702218, 0.003702527, 0.003702247, 0.003699922, 0.00369263, 0.003630575, 0.003506107, 0.003252594, 0.003084236, 0.002986881, 0.002876192, 0.002757997, 0.002712012", \
                        "0.003701223, 0.003701372, 0.003701514, 0.003701863, 0.003702172, 0.003702534, 0.003702806, 0.003702872, 0.003701781, 0.003683586, 0.003624677, 0.003410217, 0.00318794, 0.003071747, 0.002938832, 0.00279436, 0.002737402", \
                        "0.003701236, 0.003701371, 0.003701501, 0.003701825, 0.003702117, 0.003702466, 0.003702773, 0.003703139, 0.003703161, 0.003698605, 0.003675078, 0.003538012, 0.003296319, 0.003153002, 0.002999537, 0.002830232, 0.002762699", \
                        "0.003701208, 0.003701333, 0.003701451, 0.003701751, 0.003702025, 0.003702356, 0.003702654, 0.00370292, 0.003703248, 0.00370247, 0.00369397, 0.003617592, 0.003409754, 0.00323402, 0.00305827, 0.002865488, 0.002787724" \
                    );
                }
                receiver_capacitance2_rise ("del_15x17_inv_1") {
                    values ( \
                        "0.003638136, 0.003436839, 0.0033006, 0.003087546, 0.002974125, 0.002886646, 0.002833712, 0.002798945, 0.002773812, 0.002732478, 0.002709308, 0.002684286, 0.002667902, 0.002658925, 0.002649361, 0.002639767, 0.002636166", \
                        "0.00404789, 0.003885033, 0.003688866, 0.0033379, 0.003168425, 0.003035718, 0.002954044, 0.002898954, 0.002859396, 0.002793737, 0.002756922, 0.002716099, 0.002689078, 0.00267417, 0.002658196, 0.002642248, 0.002635999", \
                        "0.004052066, 0.004010904, 0.003942922, 0.003633076, 0.003359063, 0.003179923, 0.003072237, 0.002998973, 0.002945956, 0.002857056, 0.002806211, 0.00275079, 0.002713375, 0.002692619, 0.002670301, 0.002647692, 0.002639148", \
                        "0.003934884, 0.003937132, 0.003934157, 0.003903077, 0.003811049, 0.003581802, 0.003355075, 0.003223625, 0.003140109, 0.003001583, 0.00292114, 0.002831515, 0.002771742, 0.002737841, 0.002701157, 0.002663747, 0.002649544", \
                        "0.003845745, 0.003861181, 0.003869729, 0.003876148, 0.003867156, 0.003814246, 0.003691426, 0.003520696, 0.003360733, 0.003142245, 0.00303363, 0.002912168, 0.002829483, 0.00278372, 0.002733011, 0.002681014, 0.002661199", \
                        "0.003726492, 0.003751615, 0.003769757, 0.003800278, 0.003815944, 0.003824979, 0.003825424, 0.003812497, 0.003777885, 0.003564457, 0.003313582, 0.003093057, 0.002961785, 0.002887332, 0.002806512, 0.002721725, 0.002689167", \
                        "0.003648983, 0.003684375, 0.003707627, 0.003745052, 0.003767514, 0.003786453, 0.003798267, 0.003805241, 0.003807809, 0.003774531, 0.003650467, 0.003295808, 0.003090451, 0.002989295, 0.002877964, 0.002762319, 0.002717334", \
                        "0.003501213, 0.003562229, 0.00360266, 0.003664694, 0.003697761, 0.003724302, 0.00374177, 0.003754555, 0.003764496, 0.003781916, 0.003788295, 0.00373285, 0.00347055, 0.003227067, 0.003038454, 0.002853411, 0.002781783", \
                        "0.003378722, 0.0034584, 0.003512726, 0.003598107, 0.003644219, 0.003680706, 0.003703663, 0.003719737, 0.003731859, 0.003754074, 0.003768333, 0.003780621, 0.003728141, 0.003555936, 0.003202452, 0.002942598, 0.002843882", \
                        "0.003163567, 0.003265659, 0.003340391, 0.003465521, 0.003536618, 0.003594309, 0.003630927, 0.003656301, 0.003674981, 0.003707337, 0.00372705, 0.003751246, 0.003769372, 0.003771651, 0.003665529, 0.003143976, 0.002984993", \
                        "0.003014002, 0.003120871, 0.003204358, 0.003353546, 0.003443018, 0.003517807, 0.003566193, 0.003600088, 0.003625182, 0.003668636, 0.003694624, 0.003725048, 0.003747922, 0.003762237, 0.003767054, 0.003419959, 0.003123137", \
                        "0.002901016, 0.002994143, 0.003081018, 0.003244225, 0.003348264, 0.003438391, 0.003498069, 0.00354046, 0.003572132, 0.003627459, 0.003660674, 0.003699075, 0.00372675, 0.003743803, 0.003764229, 0.003674448, 0.003324757", \
                        "0.002871601, 0.002902664, 0.002980978, 0.003152078, 0.003265231, 0.003366755, 0.003435613, 0.003485227, 0.003522656, 0.003588709, 0.003628706, 0.003675038, 0.003707968, 0.003727656, 0.003751497, 0.0037536, 0.003555987", \
                        "0.002866624, 0.002873182, 0.002904026, 0.003073929, 0.003192176, 0.003301888, 0.003378076, 0.003433789, 0.003476235, 0.003551939, 0.003598228, 0.003652152, 0.003690419, 0.00371297, 0.003739589, 0.00376685, 0.003689769", \
                        "0.002865382, 0.002866793, 0.00287499, 0.00300538, 0.003127615, 0.003242923, 0.00332486, 0.003385668, 0.003432461, 0.00351683, 0.003568936, 0.003630059, 0.003673566, 0.003699071, 0.003728628, 0.003763622, 0.003745122" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_15x17_inv_1") {
                    values ( \
                        "0.01537262, 0.01976041, 0.02414222, 0.03584157, 0.04753871, 0.06315625, 0.07877318, 0.09438997, 0.1100058, 0.1517051, 0.1934031, 0.2767994, 0.3881463, 0.4994932, 0.7221857, 1.316846, 1.91151", \
                        "0.01536213, 0.01974866, 0.02413914, 0.03585786, 0.0475598, 0.06317409, 0.07879153, 0.09440979, 0.1100233, 0.1517215, 0.1934211, 0.2768168, 0.3881638, 0.4995104, 0.7222028, 1.316863, 1.911526", \
                        "0.0153629, 0.01974897, 0.02413988, 0.03585355, 0.04758474, 0.06319939, 0.07881039, 0.09443002, 0.1100414, 0.1517418, 0.19344, 0.2768342, 0.3881815, 0.4995272, 0.7222198, 1.31688, 1.911543", \
                        "0.01662369, 0.02037377, 0.02432872, 0.03585585, 0.04757066, 0.06325036, 0.0788609, 0.09448354, 0.1100894, 0.1517895, 0.1934851, 0.2768729, 0.3882236, 0.4995666, 0.722258, 1.316919, 1.911582", \
                        "0.01937749, 0.02263801, 0.02618131, 0.0364784, 0.0475711, 0.06320479, 0.07883289, 0.09451161, 0.1101524, 0.1518427, 0.1935352, 0.2769258, 0.3882678, 0.4996117, 0.7223007, 1.316959, 1.911622", \
                        "0.02628511, 0.03002924, 0.03272427, 0.04122843, 0.0508469, 0.06469499, 0.0794431, 0.09456397, 0.1101801, 0.1519177, 0.1936287, 0.2770296, 0.388373, 0.499701, 0.7224008, 1.317054, 1.911715", \
                        "0.03159525, 0.03588619, 0.03971655, 0.04801018, 0.056407, 0.06889324, 0.08251011, 0.09661057, 0.111013, 0.1519408, 0.1936323, 0.2770585, 0.3884701, 0.4997945, 0.7225031, 1.317151, 1.911807", \
                        "0.04231692, 0.04781259, 0.05263807, 0.06356449, 0.07289628, 0.08359768, 0.09489127, 0.1070098, 0.1197539, 0.1563449, 0.1952014, 0.2771375, 0.3885004, 0.4999587, 0.7227383, 1.317384, 1.91202", \
                        "0.05129398, 0.05796386, 0.06376884, 0.07672847, 0.0875522, 0.1001001, 0.1112332, 0.1217997, 0.1331013, 0.166148, 0.202086, 0.2792471, 0.3885796, 0.4999913, 0.7228284, 1.317623, 1.912268", \
                        "0.0680342, 0.07699423, 0.08481245, 0.1022116, 0.1163942, 0.1324529, 0.146665, 0.1593785, 0.1711191, 0.1996325, 0.2299845, 0.2975976, 0.396741, 0.5020692, 0.7228974, 1.317886, 1.912843", \
                        "0.08180577, 0.0924886, 0.1019499, 0.1231216, 0.140472, 0.1599065, 0.1769335, 0.1919336, 0.2055933, 0.2381883, 0.2667471, 0.3268349, 0.4172571, 0.5153643, 0.7251623, 1.317921, 1.913014", \
                        "0.09592719, 0.1080658, 0.1189844, 0.1437822, 0.1643138, 0.18737, 0.2072036, 0.2249721, 0.2409396, 0.2783531, 0.3108736, 0.368364, 0.4502981, 0.5409167, 0.7384006, 1.318092, 1.913074", \
                        "0.1090653, 0.1222836, 0.1343008, 0.1620627, 0.1853247, 0.2116888, 0.2343379, 0.2546563, 0.2727999, 0.3149023, 0.3510341, 0.4134979, 0.4898934, 0.5740231, 0.7603235, 1.319459, 1.913098", \
                        "0.1215904, 0.1356819, 0.148583, 0.178785, 0.2043761, 0.23359, 0.2588527, 0.2814886, 0.3016713, 0.3483785, 0.3882478, 0.4560865, 0.5335355, 0.6122683, 0.7884812, 1.327059, 1.913186", \
                        "0.1337175, 0.1485108, 0.1621864, 0.1943834, 0.2219563, 0.2538136, 0.2813971, 0.3059764, 0.3283931, 0.379639, 0.4229556, 0.4962433, 0.5787978, 0.6543874, 0.8213952, 1.341144, 1.913987" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
