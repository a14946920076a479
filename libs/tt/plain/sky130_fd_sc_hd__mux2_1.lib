/* sky130_fd_sc_hd__mux2_1_plain_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__mux2_1_plain_tt") {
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
    lu_table_template ("del_8x10_mux2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5");
        index_2 ("0.0005, 0.000912425, 0.00132485, 0.002417665, 0.00351048, 0.00640611, 0.00930174, 0.0246469, 0.0653071, 0.173045");
    }
    cell ("sky130_fd_sc_hd__mux2_1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (0 and 14 of 1152), 8 x 10 (0 and 0 of 2016) */
        area : 11.2608;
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
        pin ("A0") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00930174; state rise A1=1 S=0, fall A1=0 S=0 (X free into the reference load; largest of 2, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, -0.000% fall */
            capacitance : 0.001090193;
            fall_capacitance : 0.001090193;
            rise_capacitance : 0.001090154;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A1") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00930174; state rise A0=1 S=1, fall A0=0 S=1 (X free into the reference load; largest of 2, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, -0.000% fall */
            capacitance : 0.001090192;
            fall_capacitance : 0.001090192;
            rise_capacitance : 0.001090156;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("S") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00930174; state rise A0=0 A1=1, fall A0=0 A1=1 (X free into the reference load; largest of 2, spread 4.97% rise, 5.01% fall); creep to 50 ns +0.079% rise, +0.190% fall */
            capacitance : 0.002143345;
            fall_capacitance : 0.002136028;
            rise_capacitance : 0.002143345;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "((A0&!S)|(A1&S))";
            max_capacitance : 0.173045;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* side states A1=0 S=0, A1=1 S=0; slowest at the reference point: cell_rise A1=1 S=0 rise, cell_fall A1=1 S=0 fall; largest receiver capacitance there: rise A1=0 S=0, fall A1=0 S=0 */
                cell_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.1735261, 0.1790945, 0.1838034, 0.1939881, 0.2023308, 0.2202646, 0.2351533, 0.2974571, 0.4345081, 0.7816617", \
                        "0.1760728, 0.1816167, 0.1863083, 0.1964152, 0.2047544, 0.2226864, 0.2375808, 0.2999025, 0.4369677, 0.7841247", \
                        "0.1851127, 0.1906428, 0.1953216, 0.2054496, 0.2137571, 0.2316317, 0.2464859, 0.3086626, 0.4457472, 0.7929069", \
                        "0.2118126, 0.2173404, 0.2220161, 0.232137, 0.2404331, 0.2582771, 0.2731295, 0.3352779, 0.4720285, 0.8191925", \
                        "0.2799423, 0.2854591, 0.2901237, 0.3002151, 0.3084844, 0.3262886, 0.3411033, 0.4032867, 0.5401492, 0.8868044", \
                        "0.4204864, 0.4270744, 0.4325758, 0.4441978, 0.453425, 0.472622, 0.4882375, 0.5525196, 0.6902404, 1.036605", \
                        "0.5440116, 0.5517553, 0.558244, 0.5719313, 0.5826992, 0.6045029, 0.6215232, 0.6884229, 0.8285842, 1.175102", \
                        "0.6481929, 0.6567804, 0.6640123, 0.6793292, 0.691366, 0.7155972, 0.7342172, 0.804197, 0.9455614, 1.294535" \
                    );
                }
                cell_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.06200224, 0.06651868, 0.07061516, 0.08074954, 0.09023554, 0.1134144, 0.135495, 0.2494158, 0.5489845, 1.341922", \
                        "0.06657502, 0.07108285, 0.07517108, 0.08517276, 0.09464828, 0.1178177, 0.1399077, 0.2538662, 0.5534413, 1.346371", \
                        "0.07713386, 0.08163047, 0.08570495, 0.09553454, 0.104936, 0.1279935, 0.1500128, 0.2640867, 0.5637743, 1.356742", \
                        "0.09939754, 0.103994, 0.1081335, 0.1179268, 0.1269222, 0.1496764, 0.1717769, 0.2856998, 0.5855313, 1.37862", \
                        "0.1297758, 0.1346493, 0.1389714, 0.1491075, 0.1583161, 0.1811353, 0.2031978, 0.31777, 0.6174268, 1.410493", \
                        "0.1610084, 0.1671121, 0.172253, 0.183545, 0.1932684, 0.2166469, 0.2391959, 0.3533881, 0.6539656, 1.446123", \
                        "0.1714453, 0.1787913, 0.1849342, 0.1980608, 0.2087746, 0.2335686, 0.2567898, 0.3711156, 0.6709979, 1.464209", \
                        "0.1692573, 0.1775863, 0.1845566, 0.1993764, 0.2112743, 0.2377614, 0.2619939, 0.3767268, 0.675938, 1.469302" \
                    );
                }
                fall_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.02716193, 0.03019543, 0.03281627, 0.04062563, 0.04779294, 0.06386353, 0.07745296, 0.1386084, 0.2971434, 0.7415492", \
                        "0.02716487, 0.0301997, 0.03282542, 0.04067212, 0.04782977, 0.06389997, 0.07748561, 0.1386494, 0.2971816, 0.7415753", \
                        "0.02716551, 0.03019875, 0.03282574, 0.04064665, 0.04781653, 0.06391811, 0.07752503, 0.1387758, 0.2972706, 0.7416371", \
                        "0.02716279, 0.03019737, 0.0328239, 0.0406599, 0.04784543, 0.06395486, 0.07755128, 0.1388052, 0.2975697, 0.7418009", \
                        "0.02719311, 0.03024463, 0.03328309, 0.04109501, 0.04825187, 0.06435237, 0.07794668, 0.1390185, 0.2976166, 0.7422577", \
                        "0.03697522, 0.04077178, 0.04414119, 0.05203894, 0.05916342, 0.07506059, 0.08823428, 0.1468258, 0.3009545, 0.7427117", \
                        "0.04609885, 0.05032403, 0.05407527, 0.06280566, 0.07063154, 0.08799901, 0.101439, 0.1575497, 0.3084092, 0.7465267", \
                        "0.05335724, 0.05788554, 0.06192504, 0.07130736, 0.07972552, 0.09877123, 0.1132109, 0.1683087, 0.3138942, 0.7484197" \
                    );
                }
                receiver_capacitance1_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008231652, 0.0008233702, 0.0008235472, 0.0008238963, 0.0008241275, 0.0008244698, 0.0008246453, 0.0008249637, 0.0008251079, 0.0008251664", \
                        "0.0008532724, 0.0008541778, 0.0008528727, 0.0008511426, 0.0008511938, 0.0008513058, 0.0008513801, 0.0008515357, 0.0008516184, 0.0008516543", \
                        "0.0008755946, 0.000875483, 0.0008760711, 0.0008751093, 0.0008750857, 0.0008743068, 0.0008738367, 0.0008719614, 0.0008719862, 0.0008720004", \
                        "0.0008949449, 0.0008948943, 0.0008948481, 0.0008947378, 0.0008946363, 0.0008944059, 0.0008944483, 0.0008932847, 0.0008907384, 0.0008907402", \
                        "0.0009055709, 0.0009055469, 0.0009055255, 0.000905473, 0.0009054255, 0.0009053192, 0.0009052301, 0.0009048299, 0.0009037865, 0.0009011177", \
                        "0.0009109861, 0.0009109769, 0.0009109696, 0.0009112147, 0.0009111945, 0.0009111467, 0.0009108736, 0.0009107082, 0.0009102521, 0.0009089707", \
                        "0.0009132453, 0.0009132397, 0.0009132342, 0.0009132238, 0.0009132244, 0.0009131946, 0.000913177, 0.0009130796, 0.0009128011, 0.0009108827", \
                        "0.0009144291, 0.0009144244, 0.0009144196, 0.0009144114, 0.0009144043, 0.00091439, 0.0009143772, 0.00091431, 0.0009144168, 0.0009138664" \
                    );
                }
                receiver_capacitance1_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008227125, 0.000822722, 0.0008227434, 0.0008228234, 0.0008229046, 0.0008230668, 0.0008231685, 0.0008233735, 0.0008234791, 0.0008235242", \
                        "0.0008507228, 0.0008504214, 0.0008501054, 0.0008479875, 0.000847975, 0.0008479937, 0.00084804, 0.0008482068, 0.0008483331, 0.0008483958", \
                        "0.0008823748, 0.0008822316, 0.0008820949, 0.0008817556, 0.0008814256, 0.0008805831, 0.0008791278, 0.0008790966, 0.0008791221, 0.0008791489", \
                        "0.0009212738, 0.0009212155, 0.0009211571, 0.0009210109, 0.0009208637, 0.0009204733, 0.0009206498, 0.0009182617, 0.0009177036, 0.0009176962", \
                        "0.0009563033, 0.0009562805, 0.0009562569, 0.0009561933, 0.0009561267, 0.0009629324, 0.0009552191, 0.0009546663, 0.0009532835, 0.000959258", \
                        "0.001004016, 0.001004005, 0.001003995, 0.001003969, 0.001003942, 0.001003871, 0.001003796, 0.001003112, 0.001002632, 0.001001589", \
                        "0.001032939, 0.001032931, 0.001032919, 0.001032902, 0.001032882, 0.001032844, 0.001032791, 0.001032514, 0.001031792, 0.00103052", \
                        "0.001057185, 0.001057177, 0.001057169, 0.00105715, 0.001057135, 0.001035664, 0.001057057, 0.001056835, 0.001056089, 0.001056417" \
                    );
                }
                receiver_capacitance2_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008260883, 0.000825811, 0.0008256005, 0.0008252444, 0.0008250444, 0.0008247956, 0.0008246875, 0.000824515, 0.0008244492, 0.0008244246", \
                        "0.0008120937, 0.0008120528, 0.0008120171, 0.0008123673, 0.0008122294, 0.0008120207, 0.0008119151, 0.0008117453, 0.0008116773, 0.0008116519", \
                        "0.0008118767, 0.0008118318, 0.0008117896, 0.0008117018, 0.0008116445, 0.0008115782, 0.0008116018, 0.000811985, 0.0008118373, 0.0008117772", \
                        "0.0008410479, 0.0008409829, 0.0008409239, 0.0008407894, 0.0008406792, 0.0008404668, 0.0008402487, 0.0008401769, 0.0008408149, 0.0008406801", \
                        "0.0009232355, 0.0009246423, 0.0009255232, 0.0009268792, 0.0009276939, 0.0009289508, 0.0009295998, 0.0009305814, 0.0009310307, 0.000931819", \
                        "0.001149205, 0.00114868, 0.001148082, 0.001145812, 0.001144847, 0.001140885, 0.001138261, 0.001168127, 0.001180217, 0.001184215", \
                        "0.001255023, 0.001255015, 0.001255004, 0.001254966, 0.001254908, 0.001254638, 0.001254173, 0.001245838, 0.001246327, 0.001253055", \
                        "0.00126046, 0.001260462, 0.001260463, 0.001260466, 0.001260468, 0.001260468, 0.001260462, 0.001260242, 0.001251762, 0.001256063" \
                    );
                }
                receiver_capacitance2_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008409908, 0.0008409167, 0.0008408325, 0.0008406135, 0.0008404348, 0.0008401354, 0.0008399745, 0.0008396989, 0.0008395797, 0.000839534", \
                        "0.0008700296, 0.0008700763, 0.0008701446, 0.0008707506, 0.0008706321, 0.0008703507, 0.0008701338, 0.000869624, 0.0008693374, 0.0008692137", \
                        "0.0009515567, 0.0009513846, 0.0009512482, 0.0009510007, 0.0009508475, 0.0009506397, 0.000950621, 0.0009501225, 0.0009497919, 0.0009496304", \
                        "0.001139425, 0.00114685, 0.001151399, 0.001157674, 0.001160641, 0.001163881, 0.001165516, 0.001165286, 0.001164559, 0.001164853", \
                        "0.001217308, 0.001217082, 0.001216693, 0.001214411, 0.001210556, 0.001199918, 0.001211445, 0.001215105, 0.001216816, 0.001210576", \
                        "0.001173887, 0.001173889, 0.001173891, 0.001173897, 0.001173901, 0.001173901, 0.001173766, 0.001170514, 0.001172742, 0.001172219", \
                        "0.001145908, 0.00114591, 0.001145915, 0.001145919, 0.001145927, 0.001145942, 0.001145949, 0.001145682, 0.001144977, 0.001146015", \
                        "0.001122079, 0.001122083, 0.001122086, 0.001122094, 0.0011221, 0.001143575, 0.001122132, 0.001122182, 0.001121148, 0.001121631" \
                    );
                }
                related_pin : "A0";
                rise_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.01887593, 0.02309371, 0.02718393, 0.037833, 0.04848536, 0.07726673, 0.1067156, 0.2665516, 0.6929637, 1.822927", \
                        "0.01887075, 0.02308431, 0.02718859, 0.03791341, 0.04856067, 0.07732353, 0.1067674, 0.2665875, 0.692998, 1.822961", \
                        "0.01888602, 0.02312346, 0.02723096, 0.03792104, 0.04859203, 0.07741327, 0.1069078, 0.266669, 0.6930771, 1.82304", \
                        "0.02041284, 0.02454758, 0.02854414, 0.03894759, 0.04938489, 0.07781115, 0.1070154, 0.2668173, 0.6932638, 1.823221", \
                        "0.02509184, 0.02879009, 0.03247092, 0.04232334, 0.05240759, 0.08027149, 0.1094857, 0.2675552, 0.6935204, 1.823649", \
                        "0.0350183, 0.03890002, 0.04238478, 0.05110198, 0.05991376, 0.0850543, 0.1123138, 0.2691541, 0.6948115, 1.824432", \
                        "0.04327754, 0.0479527, 0.05194821, 0.06098393, 0.06928505, 0.09213761, 0.1173424, 0.2696104, 0.6957539, 1.825218", \
                        "0.04980562, 0.05520663, 0.05975878, 0.06968669, 0.07817241, 0.09985607, 0.1233892, 0.2710209, 0.6960533, 1.826183" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A0=0 S=1, A0=1 S=1; slowest at the reference point: cell_rise A0=1 S=1 rise, cell_fall A0=1 S=1 fall; largest receiver capacitance there: rise A0=0 S=1, fall A0=0 S=1 */
                cell_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.1734793, 0.1790498, 0.1837605, 0.1939482, 0.2022931, 0.2202306, 0.2351225, 0.2974363, 0.4344961, 0.7816518", \
                        "0.1760836, 0.1816292, 0.1863228, 0.1964321, 0.2047732, 0.2227093, 0.2376065, 0.2999384, 0.4370122, 0.7841713", \
                        "0.1851477, 0.1906795, 0.1953599, 0.2054912, 0.2138009, 0.2316788, 0.2465362, 0.3087227, 0.445816, 0.7929777", \
                        "0.2118446, 0.2173753, 0.2220514, 0.2321756, 0.2404736, 0.2583218, 0.2731773, 0.3353355, 0.4720942, 0.8192604", \
                        "0.2799557, 0.2854745, 0.2901404, 0.3002348, 0.3085062, 0.3263143, 0.3411318, 0.4033248, 0.5401959, 0.8868536", \
                        "0.4205032, 0.4270918, 0.4325939, 0.4442167, 0.4534447, 0.4726417, 0.4882571, 0.5525446, 0.6902709, 1.036638", \
                        "0.5440291, 0.5517731, 0.5582624, 0.5719537, 0.5827196, 0.6045244, 0.6215479, 0.6884464, 0.8286114, 1.175131", \
                        "0.6482105, 0.6567982, 0.6640306, 0.6793485, 0.6913838, 0.7156185, 0.7342394, 0.8042205, 0.9455871, 1.294562" \
                    );
                }
                cell_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.06219268, 0.06670349, 0.07079484, 0.08094576, 0.0904242, 0.1135918, 0.1356683, 0.2495893, 0.5491616, 1.3421", \
                        "0.06671809, 0.07122025, 0.07530325, 0.08532435, 0.09479317, 0.1179518, 0.1400378, 0.2539961, 0.5535744, 1.346505", \
                        "0.07722288, 0.0817156, 0.08578659, 0.09563608, 0.1050322, 0.12808, 0.1500953, 0.2641667, 0.5638559, 1.356824", \
                        "0.09943043, 0.1040274, 0.1081663, 0.1179565, 0.1269481, 0.1497194, 0.1718152, 0.2857344, 0.5855662, 1.378655", \
                        "0.1297798, 0.134654, 0.1389768, 0.1491137, 0.1583217, 0.1811366, 0.2032155, 0.3177836, 0.6174407, 1.410506", \
                        "0.1610018, 0.1671055, 0.1722464, 0.1835389, 0.193263, 0.2166542, 0.2392028, 0.3533921, 0.6539695, 1.446127", \
                        "0.1714361, 0.178782, 0.184925, 0.1980515, 0.2087656, 0.2335696, 0.2567916, 0.3711158, 0.6709981, 1.46421", \
                        "0.1692471, 0.1775761, 0.1845463, 0.1993661, 0.2112642, 0.2377591, 0.2619927, 0.3767252, 0.6759361, 1.4693" \
                    );
                }
                fall_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.02717713, 0.03021082, 0.03283162, 0.04062969, 0.04779792, 0.06387219, 0.07746257, 0.1386184, 0.2971507, 0.7415508", \
                        "0.02717832, 0.030215, 0.0328414, 0.04067519, 0.04783351, 0.06390832, 0.07749534, 0.1386597, 0.2971892, 0.7415769", \
                        "0.02717946, 0.03021185, 0.03284073, 0.04065162, 0.04782115, 0.06392576, 0.07753444, 0.1387856, 0.297278, 0.7416387", \
                        "0.02717739, 0.03021632, 0.03283768, 0.04066265, 0.04785104, 0.06396354, 0.07756083, 0.1388171, 0.2975775, 0.7418026", \
                        "0.02720486, 0.03025713, 0.03327928, 0.04109263, 0.04825257, 0.06435695, 0.07795321, 0.1390276, 0.2976238, 0.7422595", \
                        "0.03697379, 0.04077001, 0.04413945, 0.05203723, 0.05916242, 0.0750611, 0.08823473, 0.1468284, 0.3009597, 0.7427134", \
                        "0.04609786, 0.05032297, 0.05407426, 0.06280479, 0.07063092, 0.08800044, 0.1014403, 0.1575501, 0.3084119, 0.7465281", \
                        "0.05335659, 0.05788482, 0.06192428, 0.07130657, 0.0797251, 0.0987729, 0.113213, 0.1683091, 0.3138958, 0.7484208" \
                    );
                }
                receiver_capacitance1_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008228228, 0.0008230279, 0.0008232049, 0.000823554, 0.000823785, 0.000824127, 0.0008243024, 0.0008246103, 0.0008247545, 0.000824813", \
                        "0.0008531471, 0.0008540617, 0.0008527429, 0.0008509997, 0.0008510509, 0.000851163, 0.0008512372, 0.0008513928, 0.0008514755, 0.0008515113", \
                        "0.0008755461, 0.0008754335, 0.0008760259, 0.0008750551, 0.0008750324, 0.0008742478, 0.0008737745, 0.0008718949, 0.0008719197, 0.0008719339", \
                        "0.0008949265, 0.0008948755, 0.0008948285, 0.0008947176, 0.0008946153, 0.0008943831, 0.0008944258, 0.0008932578, 0.0008907112, 0.0008907129", \
                        "0.0009055645, 0.0009055405, 0.0009055187, 0.0009054658, 0.0009054179, 0.0009053109, 0.0009052212, 0.0009048196, 0.0009037755, 0.0009011055", \
                        "0.0009109843, 0.0009109755, 0.0009109681, 0.0009112127, 0.0009111923, 0.0009111444, 0.0009108712, 0.0009107053, 0.0009102489, 0.0009089677", \
                        "0.0009132447, 0.000913239, 0.0009132335, 0.0009132232, 0.0009132237, 0.0009131936, 0.000913176, 0.0009130782, 0.0009127996, 0.0009108815", \
                        "0.0009144287, 0.0009144239, 0.0009144191, 0.0009144108, 0.0009144037, 0.0009143893, 0.0009143764, 0.0009143091, 0.0009144155, 0.0009138653" \
                    );
                }
                receiver_capacitance1_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008227971, 0.000822806, 0.0008228272, 0.000822907, 0.0008229884, 0.0008231512, 0.0008232533, 0.000823459, 0.000823565, 0.0008236103", \
                        "0.0008509176, 0.0008506067, 0.0008502866, 0.0008481802, 0.0008481673, 0.0008481843, 0.0008482224, 0.0008483674, 0.0008484921, 0.0008485548", \
                        "0.0008825254, 0.0008823815, 0.0008822435, 0.0008819034, 0.0008815725, 0.000880732, 0.0008792811, 0.0008792497, 0.000879275, 0.0008793018", \
                        "0.0009213212, 0.0009212628, 0.0009212041, 0.0009210574, 0.0009209105, 0.0009205212, 0.0009206966, 0.0009183239, 0.0009177672, 0.0009177597", \
                        "0.0009563059, 0.000956283, 0.0009562593, 0.0009561956, 0.0009561293, 0.0009629382, 0.0009552287, 0.0009546794, 0.0009532899, 0.0009592688", \
                        "0.001004009, 0.001003998, 0.001003988, 0.001003962, 0.001003936, 0.001003864, 0.00100379, 0.001003109, 0.001002627, 0.001001587", \
                        "0.001032935, 0.001032925, 0.001032916, 0.001032899, 0.001032878, 0.001032851, 0.001032788, 0.001032512, 0.001031791, 0.001030518", \
                        "0.00105718, 0.001057172, 0.001057164, 0.001057145, 0.00105713, 0.001035665, 0.001057052, 0.001056831, 0.001056086, 0.001056417" \
                    );
                }
                receiver_capacitance2_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008260095, 0.0008257304, 0.0008255186, 0.000825161, 0.0008249601, 0.0008247101, 0.0008246039, 0.0008244388, 0.000824373, 0.0008243484", \
                        "0.0008123579, 0.0008123142, 0.0008122791, 0.0008126238, 0.0008124861, 0.000812277, 0.0008121713, 0.0008120011, 0.0008119329, 0.0008119074", \
                        "0.0008121362, 0.0008120908, 0.0008120486, 0.0008119604, 0.0008119022, 0.0008118347, 0.0008118583, 0.0008122349, 0.000812087, 0.0008120268", \
                        "0.0008412005, 0.0008411352, 0.0008410761, 0.0008409411, 0.0008408309, 0.0008406178, 0.0008403995, 0.0008403271, 0.0008409626, 0.0008408278", \
                        "0.0009233047, 0.0009247146, 0.0009255968, 0.0009269536, 0.000927768, 0.0009290247, 0.0009296744, 0.0009306582, 0.0009311075, 0.000931898", \
                        "0.001149131, 0.001148606, 0.001148008, 0.001145811, 0.001144847, 0.001140887, 0.001138204, 0.001168064, 0.001180152, 0.001184152", \
                        "0.001255013, 0.001255006, 0.001254995, 0.001254956, 0.001254899, 0.001254629, 0.001254164, 0.001245827, 0.00124632, 0.001253049", \
                        "0.001260459, 0.001260461, 0.001260462, 0.001260465, 0.001260467, 0.001260467, 0.001260461, 0.001260241, 0.001251762, 0.001256062" \
                    );
                }
                receiver_capacitance2_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008402881, 0.000840215, 0.0008401311, 0.0008399119, 0.0008397329, 0.0008394329, 0.0008392715, 0.0008389952, 0.0008388756, 0.0008388297", \
                        "0.0008681219, 0.0008681762, 0.0008682519, 0.000868859, 0.0008687421, 0.0008684646, 0.0008682569, 0.0008677667, 0.000867482, 0.0008673585", \
                        "0.0009501596, 0.0009499907, 0.0009498551, 0.0009496135, 0.0009494616, 0.0009492606, 0.0009492582, 0.0009487596, 0.0009484282, 0.0009482663", \
                        "0.001139343, 0.001146758, 0.001151297, 0.001157555, 0.001160512, 0.001163735, 0.001165367, 0.001165083, 0.001164351, 0.001164643", \
                        "0.001217332, 0.001217107, 0.001216718, 0.001214431, 0.001210566, 0.001199933, 0.001211457, 0.001215115, 0.001216836, 0.001210596", \
                        "0.001173894, 0.001173896, 0.001173898, 0.001173903, 0.001173908, 0.001173907, 0.001173773, 0.00117052, 0.00117275, 0.001172232", \
                        "0.001145912, 0.001145915, 0.001145918, 0.001145923, 0.001145932, 0.001145947, 0.001145953, 0.001145686, 0.00114498, 0.001146037", \
                        "0.001122084, 0.001122087, 0.001122091, 0.001122098, 0.001122105, 0.001143575, 0.001122136, 0.001122187, 0.001121152, 0.001121637" \
                    );
                }
                related_pin : "A1";
                rise_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.01888329, 0.02308437, 0.02717222, 0.03781446, 0.04846428, 0.07724182, 0.1066935, 0.2665454, 0.6929627, 1.822927", \
                        "0.01886867, 0.02308602, 0.02718385, 0.03789764, 0.04854048, 0.07730031, 0.1067462, 0.2665817, 0.6929971, 1.822961", \
                        "0.01889742, 0.02312435, 0.02722667, 0.03790436, 0.04857329, 0.07739062, 0.1068857, 0.2666628, 0.6930761, 1.823039", \
                        "0.02042708, 0.02456169, 0.02855452, 0.03894776, 0.04937821, 0.07779559, 0.1069995, 0.266812, 0.6932631, 1.823221", \
                        "0.02509591, 0.02879704, 0.03247912, 0.04233082, 0.05241189, 0.08026712, 0.1094788, 0.2675506, 0.6935197, 1.823649", \
                        "0.03502402, 0.03890575, 0.04238987, 0.05110736, 0.05991895, 0.08505717, 0.1123139, 0.2691513, 0.694811, 1.824432", \
                        "0.04329525, 0.04796095, 0.05195207, 0.06098849, 0.06928946, 0.09213915, 0.1173447, 0.269609, 0.6957534, 1.825218", \
                        "0.04981423, 0.0552138, 0.05978368, 0.06969157, 0.07817382, 0.09986014, 0.1233923, 0.2710206, 0.6960528, 1.826183" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A0=0 A1=1; slowest at the reference point: cell_rise A0=0 A1=1 rise, cell_fall A0=0 A1=1 fall; largest receiver capacitance there: rise A0=0 A1=1, fall A0=0 A1=1 */
                cell_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.1794914, 0.1850338, 0.1897219, 0.1998682, 0.2081853, 0.2260782, 0.2409439, 0.3031987, 0.4402051, 0.7873002", \
                        "0.1843539, 0.18989, 0.1945699, 0.2046687, 0.2129842, 0.2308829, 0.2457533, 0.308024, 0.4450425, 0.7921401", \
                        "0.1959674, 0.2014948, 0.206171, 0.2162947, 0.2245928, 0.2424526, 0.2572943, 0.3194388, 0.4564807, 0.8035826", \
                        "0.2216346, 0.2271623, 0.2318371, 0.2419593, 0.2502534, 0.2681004, 0.2829542, 0.3450861, 0.4818257, 0.8289487", \
                        "0.2802355, 0.2857566, 0.2904238, 0.3005267, 0.3088099, 0.3266341, 0.3414619, 0.4036475, 0.5404765, 0.8871194", \
                        "0.397371, 0.4035887, 0.4088125, 0.4199996, 0.4290475, 0.4482345, 0.4639511, 0.5283412, 0.6663585, 1.012857", \
                        "0.507491, 0.5144712, 0.5203257, 0.5327888, 0.5427836, 0.5637108, 0.5806269, 0.6482702, 0.7887377, 1.135114", \
                        "0.6036783, 0.6113447, 0.6177873, 0.6314632, 0.6423591, 0.6649457, 0.6829849, 0.7536406, 0.8962424, 1.244284" \
                    );
                }
                cell_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.06451759, 0.06902702, 0.07311676, 0.08292121, 0.09198269, 0.1146444, 0.1365899, 0.2506288, 0.550403, 1.343478", \
                        "0.06873145, 0.07323358, 0.0773167, 0.08707511, 0.0961371, 0.1187979, 0.1407454, 0.2547977, 0.5545785, 1.347656", \
                        "0.07766116, 0.08215611, 0.08623027, 0.09599199, 0.1050121, 0.1275998, 0.1494751, 0.2635668, 0.5634072, 1.356518", \
                        "0.09626269, 0.1008413, 0.104973, 0.1147931, 0.1238141, 0.1463622, 0.1683099, 0.2822079, 0.5821132, 1.375301", \
                        "0.1253648, 0.1303055, 0.1346896, 0.1449401, 0.1542077, 0.1770291, 0.1990106, 0.313084, 0.6128388, 1.405563", \
                        "0.1587765, 0.1647435, 0.1698443, 0.1812445, 0.1911344, 0.2146216, 0.2367332, 0.3506075, 0.6507345, 1.442276", \
                        "0.172613, 0.1797439, 0.1857599, 0.1987737, 0.2095785, 0.2341368, 0.2565696, 0.3705772, 0.6702108, 1.462607", \
                        "0.1737618, 0.1818481, 0.1886592, 0.2032756, 0.2151438, 0.2410671, 0.2639796, 0.3781217, 0.6774036, 1.469985" \
                    );
                }
                fall_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.02714045, 0.03017035, 0.0327906, 0.03879951, 0.04415457, 0.05702095, 0.0690003, 0.1289671, 0.2909993, 0.7406588", \
                        "0.0271445, 0.03017762, 0.03279813, 0.03883392, 0.04419125, 0.05706849, 0.06904843, 0.1290094, 0.2910348, 0.7406827", \
                        "0.0271423, 0.03017508, 0.0328021, 0.03881954, 0.04417992, 0.05707003, 0.06905379, 0.1291252, 0.2911204, 0.7407417", \
                        "0.02715595, 0.03018684, 0.03280976, 0.03883316, 0.04419953, 0.05709544, 0.06907581, 0.1291633, 0.2914034, 0.7409202", \
                        "0.02723209, 0.03027338, 0.03290078, 0.0389321, 0.04431156, 0.05720357, 0.06920851, 0.1292258, 0.2914256, 0.7412453", \
                        "0.03251534, 0.03569406, 0.0383993, 0.04448387, 0.04982574, 0.0625504, 0.07431189, 0.1331, 0.293081, 0.7416762", \
                        "0.03842068, 0.04186648, 0.04475352, 0.05111975, 0.05659404, 0.06943315, 0.08120114, 0.1392222, 0.2971116, 0.7438652", \
                        "0.0440475, 0.04776893, 0.05085304, 0.05752825, 0.06314214, 0.07607106, 0.08778022, 0.1450457, 0.3004609, 0.7444287" \
                    );
                }
                receiver_capacitance1_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.001726463, 0.001726526, 0.001726577, 0.001726668, 0.001726724, 0.001726803, 0.001726841, 0.001726905, 0.001726933, 0.001726944", \
                        "0.001769122, 0.001768668, 0.001768283, 0.001764517, 0.001764534, 0.001764567, 0.001764586, 0.001764626, 0.001764646, 0.001764655", \
                        "0.001794904, 0.001794709, 0.001794537, 0.001794139, 0.001793783, 0.001795676, 0.001792102, 0.00178778, 0.001787787, 0.00178779", \
                        "0.001810469, 0.001810385, 0.001810311, 0.001810139, 0.001809986, 0.001809611, 0.001809497, 0.001807466, 0.001802172, 0.001802173", \
                        "0.001820957, 0.00182092, 0.001820886, 0.001820811, 0.001820744, 0.001820581, 0.001820938, 0.001819642, 0.001817501, 0.001812153", \
                        "0.001830578, 0.00183056, 0.001830544, 0.001830511, 0.00183048, 0.001830409, 0.001830341, 0.001830003, 0.001829071, 0.001826475", \
                        "0.001837535, 0.00183745, 0.001837438, 0.001837417, 0.001837399, 0.001837354, 0.001837314, 0.001837107, 0.00183654, 0.001832684", \
                        "0.001842427, 0.001842418, 0.001842411, 0.001842395, 0.001842381, 0.001842348, 0.001842318, 0.001842172, 0.001841767, 0.001840604" \
                    );
                }
                receiver_capacitance1_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.001694099, 0.001694109, 0.001694117, 0.001694134, 0.001694144, 0.001694159, 0.001694166, 0.001694179, 0.001694184, 0.001694186", \
                        "0.001766819, 0.001766299, 0.001765807, 0.001762272, 0.001762277, 0.001762289, 0.001762298, 0.001762319, 0.001762331, 0.001762337", \
                        "0.001839791, 0.00183956, 0.001839328, 0.001838749, 0.001838182, 0.00183677, 0.001834474, 0.00183448, 0.001834489, 0.001834494", \
                        "0.001926838, 0.001926726, 0.001926602, 0.001926471, 0.001926044, 0.001924974, 0.00192555, 0.001921882, 0.001920227, 0.001920229", \
                        "0.002017224, 0.002017169, 0.002017114, 0.002016971, 0.002016829, 0.002016443, 0.002016044, 0.002013582, 0.002014257, 0.002014555", \
                        "0.002096879, 0.002096853, 0.002096829, 0.002096768, 0.00209671, 0.002096541, 0.002096355, 0.002094582, 0.002093095, 0.002088521", \
                        "0.002153804, 0.002153787, 0.002153772, 0.002153734, 0.002153695, 0.002153592, 0.002153478, 0.002152818, 0.002150946, 0.002149231", \
                        "0.002193363, 0.002193347, 0.002193333, 0.002193302, 0.002193273, 0.002193192, 0.002193103, 0.002192579, 0.002190441, 0.002189316" \
                    );
                }
                receiver_capacitance2_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.001805675, 0.001805633, 0.001805606, 0.001805573, 0.001805561, 0.001805558, 0.001805561, 0.001805575, 0.001805583, 0.001805588", \
                        "0.001848132, 0.001848217, 0.001848279, 0.001848948, 0.001848943, 0.00184894, 0.001848941, 0.001848953, 0.001848963, 0.001848968", \
                        "0.001944942, 0.001944906, 0.001944879, 0.001944841, 0.001944831, 0.001944867, 0.001944939, 0.001945393, 0.001945384, 0.001945382", \
                        "0.002109811, 0.002109786, 0.002109761, 0.002109696, 0.002109632, 0.002109478, 0.00210939, 0.002108886, 0.00210765, 0.002107609", \
                        "0.00230657, 0.002306604, 0.002306614, 0.002306598, 0.00230656, 0.002306452, 0.00230636, 0.002306079, 0.002305864, 0.002305688", \
                        "0.002394769, 0.002394659, 0.002394525, 0.002394079, 0.002393519, 0.002391632, 0.002390306, 0.002396966, 0.002400441, 0.00240174", \
                        "0.00241537, 0.002415371, 0.00241537, 0.002415363, 0.002415351, 0.002415299, 0.002415218, 0.002413762, 0.002412609, 0.002414679", \
                        "0.002413876, 0.002413879, 0.00241388, 0.002413883, 0.002413884, 0.002413887, 0.002413887, 0.002413854, 0.002412022, 0.002412861" \
                    );
                }
                receiver_capacitance2_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.002042162, 0.002042155, 0.002042149, 0.002042139, 0.002042134, 0.002042129, 0.002042128, 0.002042128, 0.002042129, 0.00204213", \
                        "0.002162806, 0.002162782, 0.002162742, 0.002162201, 0.002162179, 0.002162142, 0.00216212, 0.002162079, 0.002162059, 0.002162052", \
                        "0.002307832, 0.002307793, 0.00230775, 0.002307653, 0.002307526, 0.002307078, 0.002305754, 0.002305681, 0.002305634, 0.002305611", \
                        "0.002310214, 0.002312562, 0.002314057, 0.002316005, 0.002317166, 0.002318599, 0.002318975, 0.002317319, 0.00231779, 0.002317889", \
                        "0.002258534, 0.002258484, 0.002258391, 0.002257775, 0.002256642, 0.002255182, 0.002256777, 0.00225826, 0.002255199, 0.002254401", \
                        "0.002182604, 0.002182611, 0.002182617, 0.002182633, 0.002182646, 0.002182681, 0.002182688, 0.002181992, 0.002183005, 0.002183813", \
                        "0.002127111, 0.002127117, 0.002127122, 0.002127134, 0.002127146, 0.002127177, 0.002127208, 0.002127306, 0.002127476, 0.002126673", \
                        "0.002088383, 0.002088389, 0.002088395, 0.002088407, 0.002088418, 0.002088449, 0.002088482, 0.002088669, 0.002089154, 0.002090637" \
                    );
                }
                related_pin : "S";
                rise_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.01694662, 0.02116722, 0.02528098, 0.03606388, 0.04691544, 0.07624871, 0.1061116, 0.2665176, 0.6929173, 1.822868", \
                        "0.01692841, 0.0211623, 0.02528179, 0.03612412, 0.04697327, 0.07630711, 0.1061613, 0.2665619, 0.6929616, 1.82291", \
                        "0.01692211, 0.02116254, 0.02528787, 0.03610161, 0.04697775, 0.07633859, 0.1062893, 0.2666524, 0.69306, 1.823012", \
                        "0.01762354, 0.02183077, 0.0259045, 0.03657133, 0.04733537, 0.07652358, 0.1062629, 0.2668533, 0.6932692, 1.823211", \
                        "0.01997393, 0.02412031, 0.0281253, 0.03857331, 0.04909616, 0.07780745, 0.1073227, 0.2672051, 0.6935823, 1.823656", \
                        "0.02595984, 0.02999583, 0.03378006, 0.04348347, 0.05331216, 0.0805588, 0.1091547, 0.2680202, 0.6941196, 1.824488", \
                        "0.03208287, 0.03648559, 0.04036993, 0.04973704, 0.05889721, 0.08446589, 0.1118718, 0.2683938, 0.6947215, 1.82478", \
                        "0.03721873, 0.04211008, 0.04630687, 0.05590307, 0.06479187, 0.088993, 0.1151727, 0.2691658, 0.6952064, 1.825408" \
                    );
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A0=1 A1=0; slowest at the reference point: cell_rise A0=1 A1=0 fall, cell_fall A0=1 A1=0 rise; largest receiver capacitance there: rise A0=1 A1=0, fall A0=1 A1=0 */
                cell_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.1932487, 0.1987972, 0.2034871, 0.2136383, 0.2219571, 0.2398516, 0.2547178, 0.3169697, 0.4539657, 0.8010446", \
                        "0.1978893, 0.2034346, 0.2081257, 0.2182661, 0.2265864, 0.2444906, 0.2593626, 0.321637, 0.4586566, 0.8057501", \
                        "0.2060149, 0.2115548, 0.2162401, 0.2263818, 0.2346959, 0.2525793, 0.2674356, 0.3296425, 0.4667089, 0.8138401", \
                        "0.2164727, 0.2220065, 0.226689, 0.2368245, 0.2451324, 0.263008, 0.2778772, 0.3400561, 0.4770876, 0.8242388", \
                        "0.2273552, 0.2328942, 0.2375785, 0.2477215, 0.2560327, 0.2739113, 0.2887618, 0.3509418, 0.4877928, 0.8341031", \
                        "0.2300119, 0.2355468, 0.2402289, 0.2503612, 0.2586679, 0.2765355, 0.2913818, 0.3535542, 0.4903389, 0.8355471", \
                        "0.2187063, 0.2242421, 0.2289224, 0.2390583, 0.2473614, 0.2652262, 0.2800699, 0.3422415, 0.4790112, 0.8246526", \
                        "0.2002624, 0.2057972, 0.2104796, 0.2206182, 0.2289199, 0.2467911, 0.2616353, 0.3238153, 0.4605848, 0.8070808" \
                    );
                }
                cell_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.1085199, 0.1130452, 0.1171443, 0.1269582, 0.1360196, 0.1586838, 0.1806419, 0.2947424, 0.5945633, 1.387661", \
                        "0.1136488, 0.1181652, 0.1222562, 0.132008, 0.1410698, 0.1637378, 0.1856957, 0.2997998, 0.5996324, 1.392749", \
                        "0.1272811, 0.1317972, 0.1358882, 0.1456808, 0.1547244, 0.1773414, 0.1992239, 0.3133152, 0.6131464, 1.406269", \
                        "0.1589254, 0.1634413, 0.1675312, 0.1773217, 0.1863602, 0.2089683, 0.2309511, 0.3447098, 0.6443956, 1.437515", \
                        "0.2153516, 0.2198866, 0.2239895, 0.2337923, 0.2428311, 0.2654311, 0.287325, 0.4011248, 0.7005635, 1.493294", \
                        "0.3089332, 0.3135075, 0.3176372, 0.3274732, 0.3365217, 0.3591089, 0.3809949, 0.4946278, 0.7940704, 1.584461", \
                        "0.3945152, 0.3991417, 0.4033074, 0.4131981, 0.4222721, 0.4448855, 0.4667701, 0.5806268, 0.8793123, 1.669653", \
                        "0.4700136, 0.4747019, 0.4789086, 0.488863, 0.4979711, 0.5206152, 0.5425192, 0.656388, 0.954918, 1.745695" \
                    );
                }
                fall_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.02713824, 0.03016757, 0.032786, 0.03879366, 0.04414463, 0.05701241, 0.06899141, 0.128958, 0.2909823, 0.7406374", \
                        "0.02715516, 0.03018273, 0.03281155, 0.03884741, 0.0441956, 0.05707559, 0.0690585, 0.1290224, 0.2910398, 0.7406795", \
                        "0.02717021, 0.03020672, 0.03283088, 0.03884761, 0.04420365, 0.05710358, 0.06910299, 0.1291924, 0.291178, 0.7407902", \
                        "0.02717734, 0.03021262, 0.03283847, 0.03885605, 0.04421027, 0.05711254, 0.06910121, 0.1292031, 0.2914437, 0.7409535", \
                        "0.02722928, 0.03026925, 0.03289225, 0.03891715, 0.04427043, 0.05716334, 0.0691545, 0.1292011, 0.2914138, 0.7413734", \
                        "0.02722048, 0.03025313, 0.03287821, 0.03890143, 0.0442624, 0.05716575, 0.06916122, 0.1292433, 0.2914602, 0.7422105", \
                        "0.02722937, 0.03026655, 0.03289286, 0.03891087, 0.04428302, 0.05717616, 0.06917449, 0.12926, 0.2914767, 0.7423955", \
                        "0.02725362, 0.03029407, 0.03292071, 0.03893914, 0.04430893, 0.05721176, 0.0692155, 0.129263, 0.2914925, 0.7414818" \
                    );
                }
                receiver_capacitance1_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.001705967, 0.001705967, 0.001705967, 0.001705967, 0.001705967, 0.001705968, 0.001705968, 0.001705968, 0.001705968, 0.001705968", \
                        "0.001761401, 0.001760783, 0.001760173, 0.001755282, 0.001755282, 0.001755282, 0.001755282, 0.001755282, 0.001755282, 0.001755282", \
                        "0.001791551, 0.001791285, 0.001791023, 0.001790317, 0.0017896, 0.001787631, 0.001783849, 0.001783849, 0.001783849, 0.001783849", \
                        "0.00180852, 0.001808405, 0.00180829, 0.001807983, 0.001807673, 0.001806822, 0.001807268, 0.00180134, 0.0018, 0.0018", \
                        "0.00181876, 0.001818709, 0.001818661, 0.001818526, 0.00181839, 0.001818019, 0.001817637, 0.001815094, 0.001811861, 0.00180983", \
                        "0.001826932, 0.00182691, 0.001826891, 0.001826832, 0.001826773, 0.00182661, 0.001826443, 0.001824795, 0.001823368, 0.001819665", \
                        "0.001833365, 0.001833351, 0.00183334, 0.001833304, 0.001833269, 0.001833171, 0.001833158, 0.001832494, 0.001830743, 0.0018284", \
                        "0.001838861, 0.001838854, 0.001838846, 0.001838818, 0.001838792, 0.001838719, 0.001838643, 0.001838217, 0.001836597, 0.001836451" \
                    );
                }
                receiver_capacitance1_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.001644906, 0.001644908, 0.00164491, 0.001644913, 0.001644915, 0.001644918, 0.00164492, 0.001644922, 0.001644923, 0.001644924", \
                        "0.001726157, 0.001725773, 0.001725446, 0.00172251, 0.001722509, 0.001722508, 0.001722508, 0.001722508, 0.001722508, 0.001722508", \
                        "0.001806843, 0.00180667, 0.00180652, 0.001806494, 0.001805877, 0.00180518, 0.001804549, 0.001801553, 0.001801553, 0.001801553", \
                        "0.00188466, 0.001884567, 0.001884461, 0.001884447, 0.001884444, 0.001883828, 0.00188364, 0.001882043, 0.001878202, 0.001878202", \
                        "0.001961854, 0.001961811, 0.001962034, 0.001961689, 0.001961611, 0.001961429, 0.001961253, 0.001960363, 0.001958097, 0.001954506", \
                        "0.002031394, 0.002031374, 0.002031361, 0.002031321, 0.002031289, 0.002031207, 0.002031131, 0.002030753, 0.002030658, 0.002023683", \
                        "0.002078392, 0.00207838, 0.002078367, 0.002078344, 0.002078321, 0.002078385, 0.002078215, 0.002077962, 0.002077271, 0.002072004", \
                        "0.002113073, 0.00211306, 0.00211305, 0.002113032, 0.002113011, 0.00211297, 0.002112927, 0.00211272, 0.002112152, 0.002110461" \
                    );
                }
                receiver_capacitance2_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931", \
                        "0.001844816, 0.001844891, 0.001844963, 0.001845623, 0.001845623, 0.001845623, 0.001845622, 0.001845622, 0.001845622, 0.001845622", \
                        "0.001943601, 0.001943622, 0.001943643, 0.0019437, 0.00194376, 0.001943952, 0.001944331, 0.001944329, 0.001944329, 0.001944328", \
                        "0.002078791, 0.002078783, 0.002078775, 0.002078748, 0.002078709, 0.002078631, 0.002078682, 0.002077201, 0.002077568, 0.002077568", \
                        "0.002222011, 0.00222211, 0.002221876, 0.002221645, 0.002221522, 0.002221348, 0.002221259, 0.00222101, 0.002220472, 0.002219783", \
                        "0.002232073, 0.002232075, 0.002232076, 0.00223208, 0.002232081, 0.002232056, 0.002232029, 0.002232216, 0.002231916, 0.002230714", \
                        "0.002229089, 0.002229091, 0.002229092, 0.002229096, 0.0022291, 0.002229109, 0.002229119, 0.002229159, 0.002229106, 0.002228137", \
                        "0.002225364, 0.002225365, 0.002225366, 0.00222537, 0.002225373, 0.002225383, 0.002225393, 0.002225446, 0.002225483, 0.002224835" \
                    );
                }
                receiver_capacitance2_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.001992213, 0.001992205, 0.001992199, 0.001992189, 0.001992182, 0.001992175, 0.001992171, 0.001992165, 0.001992163, 0.001992162", \
                        "0.00210091, 0.002100875, 0.002100839, 0.002100384, 0.002100377, 0.002100365, 0.002100359, 0.002100347, 0.002100342, 0.00210034", \
                        "0.002234023, 0.002234009, 0.002233996, 0.002233962, 0.002233923, 0.002233815, 0.00223374, 0.002232785, 0.002232785, 0.002232785", \
                        "0.00217919, 0.002179204, 0.002179244, 0.002179102, 0.002178967, 0.002179248, 0.002179334, 0.002179144, 0.00217837, 0.002178371", \
                        "0.002110576, 0.002110558, 0.002110546, 0.002110531, 0.002110529, 0.002110541, 0.002110571, 0.002110767, 0.002111184, 0.002109962", \
                        "0.00204591, 0.002045914, 0.002045917, 0.002045927, 0.002045934, 0.002045951, 0.002045967, 0.002046026, 0.002046258, 0.002047118", \
                        "0.002000844, 0.002000848, 0.002000852, 0.002000859, 0.002000866, 0.002000883, 0.002000898, 0.002000975, 0.002001179, 0.002003059", \
                        "0.00196722, 0.001967225, 0.001967229, 0.001967237, 0.001967245, 0.001967261, 0.001967278, 0.001967357, 0.001967583, 0.001968298" \
                    );
                }
                related_pin : "S";
                rise_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.01708553, 0.0213091, 0.02542165, 0.03619538, 0.04703576, 0.07633262, 0.1061717, 0.2665387, 0.6929349, 1.822883", \
                        "0.01706653, 0.02129795, 0.02542551, 0.03627823, 0.04710549, 0.0763847, 0.1062233, 0.2665869, 0.6929911, 1.822946", \
                        "0.01706969, 0.02130362, 0.0254271, 0.03621946, 0.04707405, 0.07642804, 0.1063159, 0.2666778, 0.6930765, 1.823034", \
                        "0.0170751, 0.02131098, 0.0254326, 0.0362318, 0.04709005, 0.07642152, 0.1062295, 0.2668539, 0.6932675, 1.823217", \
                        "0.01723328, 0.02146164, 0.02557878, 0.03636551, 0.04721218, 0.07649811, 0.1063437, 0.2668645, 0.6935872, 1.823688", \
                        "0.01754305, 0.02177258, 0.02587156, 0.03662077, 0.04743042, 0.07666426, 0.1064644, 0.2670793, 0.6936964, 1.824325", \
                        "0.01792147, 0.02214929, 0.0262382, 0.03694587, 0.04771, 0.07684044, 0.1065964, 0.2669051, 0.6938706, 1.824579", \
                        "0.01832233, 0.02253709, 0.0266147, 0.03727131, 0.04799412, 0.07704483, 0.106731, 0.2669453, 0.6938989, 1.824513" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
