/* sky130_fd_sc_hd__nand2_1_extracted_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__nand2_1_extracted_tt") {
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
    lu_table_template ("del_11x13_nand2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
        index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (9 and 64 of 576), 11 x 13 (0 and 0 of 1920) */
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00912787; state rise B=1, fall B=1 (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.000% rise, +0.000% fall */
            capacitance : 0.002483822;
            fall_capacitance : 0.002483677;
            rise_capacitance : 0.002483822;
            direction : "input";
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00912787; state rise A=1, fall A=1 (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns -0.000% rise, +0.266% fall */
            capacitance : 0.002426438;
            fall_capacitance : 0.002407061;
            rise_capacitance : 0.002426438;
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
                cell_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.02234578, 0.02467879, 0.02697664, 0.0329266, 0.03880352, 0.05411991, 0.06934611, 0.1093145, 0.1492266, 0.2542558, 0.3592583, 0.6357145, 0.9121571", \
                        "0.0262717, 0.02864436, 0.0309832, 0.03702571, 0.042965, 0.05837249, 0.07365933, 0.1137127, 0.1536626, 0.258733, 0.3637522, 0.6402264, 0.916675", \
                        "0.03510017, 0.03803833, 0.0407588, 0.04708905, 0.05305485, 0.06856411, 0.08390975, 0.1240023, 0.1639999, 0.2691443, 0.3741945, 0.6507035, 0.9271653", \
                        "0.04161989, 0.04542279, 0.04893993, 0.05719461, 0.0644222, 0.080605, 0.09595624, 0.1361029, 0.1760712, 0.281187, 0.3862655, 0.6628015, 0.9392758", \
                        "0.04616656, 0.05069057, 0.05486803, 0.06467178, 0.073244, 0.09224613, 0.1082055, 0.148296, 0.1882764, 0.2932728, 0.3983614, 0.6749154, 0.9513921", \
                        "0.05270436, 0.05860336, 0.06405082, 0.07680403, 0.08793508, 0.1125278, 0.1329778, 0.1767063, 0.2166129, 0.3215782, 0.4264444, 0.7028799, 0.9793693", \
                        "0.05613198, 0.06317639, 0.06967165, 0.08488901, 0.09815094, 0.1274143, 0.1516866, 0.2032429, 0.2452187, 0.350032, 0.454861, 0.7309119, 1.007381", \
                        "0.05799253, 0.06717261, 0.07564472, 0.09550556, 0.1128121, 0.1509616, 0.1825255, 0.249263, 0.3030135, 0.4160956, 0.5206782, 0.7963616, 1.072149", \
                        "0.05524381, 0.06614306, 0.0762151, 0.09985325, 0.1204825, 0.165972, 0.203611, 0.283017, 0.3467834, 0.4793245, 0.5869715, 0.8622299, 1.137888", \
                        "0.04020269, 0.05424257, 0.06724077, 0.09781068, 0.1245649, 0.1837548, 0.2328112, 0.3363107, 0.4192087, 0.5905195, 0.7265715, 1.01493, 1.289971", \
                        "0.0186178, 0.03516058, 0.05048455, 0.08657918, 0.1182473, 0.1884761, 0.2468397, 0.3701772, 0.4689576, 0.6726801, 0.8338934, 1.166199, 1.442932" \
                    );
                }
                cell_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.02877239, 0.0321396, 0.03543247, 0.04388215, 0.05213303, 0.0734484, 0.09452016, 0.1496569, 0.2046281, 0.3491786, 0.4936476, 0.8739652, 1.254245", \
                        "0.03377743, 0.03711427, 0.04040703, 0.04891838, 0.05726051, 0.07879214, 0.1000239, 0.1553837, 0.2104627, 0.355141, 0.4996637, 0.880039, 1.26034", \
                        "0.04711355, 0.05029833, 0.05348104, 0.06182767, 0.07011647, 0.09169436, 0.1130193, 0.1685958, 0.2238449, 0.3687507, 0.513378, 0.8938702, 1.274219", \
                        "0.06121538, 0.0652813, 0.06902394, 0.07762736, 0.08578113, 0.1072026, 0.1284987, 0.1841236, 0.2393809, 0.3844571, 0.5291807, 0.9097868, 1.290186", \
                        "0.07303874, 0.07790829, 0.08237633, 0.09278019, 0.1018234, 0.1230763, 0.1443381, 0.1998791, 0.2551622, 0.4002199, 0.5450072, 0.92571, 1.306146", \
                        "0.09590966, 0.102381, 0.1083047, 0.1220297, 0.133865, 0.1597507, 0.1813187, 0.2366586, 0.2919099, 0.4368953, 0.5815873, 0.9624586, 1.342976", \
                        "0.1152171, 0.1230475, 0.130218, 0.1468057, 0.1610741, 0.1921242, 0.2175865, 0.2738561, 0.3289921, 0.4739222, 0.6185911, 0.9992446, 1.379835", \
                        "0.1527257, 0.1631036, 0.1726211, 0.1947115, 0.2137271, 0.2549609, 0.2885453, 0.3585459, 0.4151931, 0.5597432, 0.7042994, 1.084742, 1.464926", \
                        "0.1849715, 0.1973489, 0.2087483, 0.235306, 0.2582586, 0.3081157, 0.3486808, 0.4328171, 0.4994764, 0.64609, 0.7904745, 1.170724, 1.550836", \
                        "0.2497851, 0.265657, 0.2803668, 0.3149141, 0.3450317, 0.4110623, 0.465043, 0.5768839, 0.6648802, 0.8439598, 0.9899526, 1.369457, 1.749407", \
                        "0.30771, 0.3262362, 0.3434587, 0.3841173, 0.4198243, 0.4986921, 0.5636482, 0.6987682, 0.8050165, 1.020199, 1.188139, 1.568953, 1.948428" \
                    );
                }
                fall_transition ("del_11x13_nand2_1") {
                    values ( \
                        "0.01724455, 0.02017598, 0.02310705, 0.03081438, 0.03851067, 0.0587688, 0.07902069, 0.1323391, 0.1856526, 0.3260303, 0.4664047, 0.8360265, 1.205641", \
                        "0.01724705, 0.02015035, 0.02308999, 0.0308122, 0.03852115, 0.05880198, 0.07905782, 0.1323715, 0.185683, 0.3260596, 0.4664324, 0.8360542, 1.205669", \
                        "0.02249711, 0.02459603, 0.02681841, 0.03312196, 0.0398801, 0.05893615, 0.07906256, 0.1324406, 0.1857679, 0.3261338, 0.4665037, 0.8361179, 1.205733", \
                        "0.02872191, 0.03150117, 0.03413814, 0.04028218, 0.04592556, 0.06252066, 0.0807164, 0.132434, 0.185805, 0.3262217, 0.4665747, 0.8361988, 1.205813", \
                        "0.03440308, 0.03749452, 0.04040314, 0.04742251, 0.05380412, 0.06882233, 0.08528956, 0.1336915, 0.1858117, 0.3263245, 0.4666931, 0.8362794, 1.205885", \
                        "0.046185, 0.04999767, 0.05353963, 0.061922, 0.06943828, 0.08675339, 0.1018264, 0.1436694, 0.1906739, 0.3263514, 0.4668564, 0.8364747, 1.2061", \
                        "0.05656654, 0.06105736, 0.06519031, 0.0748919, 0.08346691, 0.1029322, 0.1198765, 0.1593271, 0.2019907, 0.3290671, 0.4667999, 0.8366769, 1.206289", \
                        "0.07725613, 0.08308291, 0.08842867, 0.1008771, 0.1117191, 0.1357939, 0.1562168, 0.2015732, 0.2408088, 0.3513494, 0.4763801, 0.8367628, 1.206663", \
                        "0.09526633, 0.1022182, 0.1085929, 0.1234096, 0.1362544, 0.1645187, 0.1881896, 0.2396619, 0.2832828, 0.3864906, 0.5006791, 0.8405432, 1.20684", \
                        "0.1315021, 0.140527, 0.1488187, 0.1681294, 0.184877, 0.2215106, 0.2517705, 0.3161663, 0.3691697, 0.4850018, 0.586448, 0.8848757, 1.221246", \
                        "0.16368, 0.17437, 0.1842039, 0.2071519, 0.2270781, 0.2707486, 0.306719, 0.3826019, 0.4441874, 0.5758323, 0.6864745, 0.9599062, 1.269264" \
                    );
                }
                receiver_capacitance1_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.001791885, 0.001804926, 0.001815678, 0.001839555, 0.001855937, 0.001881159, 0.001895062, 0.001912686, 0.001920555, 0.001929189, 0.001932686, 0.00194156, 0.00193772", \
                        "0.001862015, 0.001868241, 0.001873101, 0.001884508, 0.001892952, 0.001908486, 0.001919131, 0.001933473, 0.001940517, 0.001948947, 0.001952469, 0.001956184, 0.001957649", \
                        "0.001921067, 0.001922614, 0.001924082, 0.00192753, 0.001930584, 0.001936627, 0.001940562, 0.001946929, 0.001952086, 0.001958508, 0.00196155, 0.001965047, 0.001966465", \
                        "0.001945431, 0.001946004, 0.001946541, 0.001947841, 0.00194902, 0.001951581, 0.001953598, 0.001956378, 0.001957177, 0.00196235, 0.001964828, 0.001967818, 0.001969156", \
                        "0.00195755, 0.001957734, 0.001957922, 0.001958475, 0.001959, 0.001960153, 0.001962398, 0.001962705, 0.001963162, 0.001964395, 0.001966541, 0.00196911, 0.001972605", \
                        "0.001971563, 0.001971328, 0.001971144, 0.001970862, 0.001970709, 0.001970592, 0.001970617, 0.001970715, 0.00197074, 0.001969579, 0.001968699, 0.001970737, 0.00197169", \
                        "0.00197868, 0.001978263, 0.001977912, 0.001977244, 0.001976775, 0.001976111, 0.001975751, 0.001975236, 0.001974963, 0.001973768, 0.001972696, 0.001971612, 0.00197242", \
                        "0.001987236, 0.00198666, 0.00198615, 0.001985062, 0.001984246, 0.001982903, 0.001982054, 0.001980821, 0.001980105, 0.001978765, 0.001977665, 0.001975458, 0.001973373", \
                        "0.001991963, 0.001991344, 0.001990787, 0.001989578, 0.001988606, 0.001986843, 0.001985654, 0.001983951, 0.001983018, 0.001981538, 0.001980548, 0.001978406, 0.001976575", \
                        "0.001997733, 0.001997129, 0.001996574, 0.001995335, 0.001994303, 0.00199229, 0.001991525, 0.001988514, 0.001987101, 0.001985082, 0.001983916, 0.001981871, 0.001980533", \
                        "0.002000695, 0.00200014, 0.001999623, 0.001998451, 0.00199745, 0.001995416, 0.001993896, 0.001991318, 0.001989685, 0.001987366, 0.001986055, 0.001983915, 0.001985884" \
                    );
                }
                receiver_capacitance1_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.001984836, 0.002011262, 0.002032622, 0.002073207, 0.002100677, 0.002140478, 0.002160216, 0.002183049, 0.002192543, 0.002202451, 0.00220631, 0.002215924, 0.002211708", \
                        "0.002059153, 0.002075485, 0.002089548, 0.002117947, 0.002137558, 0.002166782, 0.002183264, 0.002203837, 0.00221265, 0.002221991, 0.002225665, 0.002229402, 0.002230836", \
                        "0.002148394, 0.002153234, 0.002157977, 0.002169314, 0.002178685, 0.002195465, 0.002205224, 0.002216343, 0.002222557, 0.002230304, 0.00223347, 0.002236759, 0.00223804", \
                        "0.002203931, 0.002203957, 0.002203361, 0.002205, 0.002207561, 0.002214363, 0.00221956, 0.002226864, 0.002229619, 0.002233519, 0.002236112, 0.002238892, 0.002239999", \
                        "0.00223897, 0.002235604, 0.002233181, 0.0022296, 0.002228218, 0.002228511, 0.002230826, 0.002233862, 0.002235623, 0.00223571, 0.002237723, 0.002240009, 0.002243596", \
                        "0.002292476, 0.002285385, 0.002279577, 0.002269024, 0.002261426, 0.002251876, 0.002248414, 0.002247261, 0.002244886, 0.002243589, 0.002241883, 0.002241705, 0.002242257", \
                        "0.002326857, 0.002318544, 0.002311634, 0.002297803, 0.002288044, 0.002272656, 0.002264439, 0.002255059, 0.002251981, 0.002248695, 0.002246782, 0.002243115, 0.002243268", \
                        "0.002377879, 0.002365702, 0.00235629, 0.002339, 0.002326922, 0.002306537, 0.002293871, 0.002276281, 0.00226802, 0.002258903, 0.002255062, 0.002249557, 0.002245792", \
                        "0.002419416, 0.002402581, 0.002389728, 0.002366681, 0.002351888, 0.002328567, 0.00231428, 0.002293535, 0.002281223, 0.002267716, 0.002261935, 0.002254901, 0.002250915", \
                        "0.002501528, 0.002475494, 0.002455507, 0.002419677, 0.002397073, 0.002363658, 0.002345471, 0.002319488, 0.002304657, 0.002284434, 0.002274848, 0.002263748, 0.002258708", \
                        "0.002571078, 0.002538067, 0.002512401, 0.002465808, 0.002436142, 0.002392312, 0.002369035, 0.002338118, 0.002321587, 0.002297938, 0.002285733, 0.00227112, 0.002267789" \
                    );
                }
                receiver_capacitance2_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.002171544, 0.002165393, 0.002160543, 0.002151576, 0.002145744, 0.002137121, 0.002132148, 0.002125629, 0.002122697, 0.002119538, 0.002118276, 0.002117115, 0.002116451", \
                        "0.002245362, 0.0022278, 0.00221444, 0.00219064, 0.002175827, 0.002154119, 0.002143006, 0.002129538, 0.00212338, 0.002116276, 0.002113401, 0.002110416, 0.002109252", \
                        "0.002427738, 0.002383381, 0.002349957, 0.0022917, 0.002256235, 0.002206263, 0.002181243, 0.002151122, 0.002137791, 0.002123263, 0.002117197, 0.002110731, 0.002108201", \
                        "0.002626006, 0.002555557, 0.002503516, 0.002410555, 0.002352645, 0.002270293, 0.002229038, 0.002179597, 0.002158127, 0.00213432, 0.002124674, 0.002114507, 0.002110443", \
                        "0.002813349, 0.002730601, 0.002653658, 0.00252265, 0.002445817, 0.00233411, 0.002277189, 0.00220884, 0.002178933, 0.002146269, 0.002132882, 0.002118968, 0.002113432", \
                        "0.002957193, 0.002938397, 0.002908942, 0.002789685, 0.002658096, 0.002474017, 0.002385673, 0.002276167, 0.002227543, 0.002174262, 0.002152616, 0.002129776, 0.002120831", \
                        "0.002970396, 0.002968194, 0.002963049, 0.002926745, 0.00285257, 0.002611624, 0.0024876, 0.002341862, 0.0022757, 0.002202306, 0.002172348, 0.002140965, 0.002128545", \
                        "0.002969736, 0.002970212, 0.002970575, 0.002970313, 0.002965102, 0.002892819, 0.002741644, 0.002484084, 0.002382547, 0.002266264, 0.002217754, 0.002166686, 0.002146618", \
                        "0.002967891, 0.002968444, 0.002968934, 0.002969969, 0.002970484, 0.002960635, 0.002908314, 0.002630198, 0.002482623, 0.002328348, 0.00226248, 0.002192269, 0.002164478", \
                        "0.002964978, 0.002965535, 0.002966042, 0.002967187, 0.002968125, 0.002969852, 0.002969185, 0.00290716, 0.002735886, 0.002462705, 0.002361659, 0.002250414, 0.00220539", \
                        "0.002963265, 0.002963778, 0.002964253, 0.00296535, 0.002966275, 0.002968156, 0.002969469, 0.002963523, 0.002906641, 0.002595488, 0.002454694, 0.002306875, 0.002245718" \
                    );
                }
                receiver_capacitance2_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.001933574, 0.0019107, 0.001892563, 0.001859084, 0.0018377, 0.001807587, 0.001793103, 0.00177684, 0.001770272, 0.001763571, 0.001761016, 0.001758618, 0.001757481", \
                        "0.002055333, 0.002013016, 0.001980383, 0.001921702, 0.001884991, 0.00183311, 0.001807096, 0.001776703, 0.001763977, 0.001750624, 0.001745401, 0.0017401, 0.001738067", \
                        "0.002413798, 0.002301513, 0.00222347, 0.00210194, 0.002029217, 0.00192668, 0.001875682, 0.001815791, 0.001789733, 0.001761652, 0.00175047, 0.001738987, 0.001734543", \
                        "0.002679126, 0.002630022, 0.002564475, 0.002363292, 0.002210368, 0.002041864, 0.001962037, 0.001867125, 0.001826334, 0.001782101, 0.001764124, 0.001745574, 0.001738372", \
                        "0.002698957, 0.002692794, 0.00267769, 0.002589876, 0.002453202, 0.002162025, 0.002049006, 0.001919899, 0.001863955, 0.001803851, 0.001779155, 0.001753584, 0.001743674", \
                        "0.002660236, 0.002667146, 0.002672521, 0.002678241, 0.002665774, 0.002515657, 0.002295394, 0.002041711, 0.001951574, 0.001853819, 0.001814549, 0.001773317, 0.001757075", \
                        "0.002629951, 0.002638203, 0.002645046, 0.002658553, 0.00266662, 0.002646107, 0.002538712, 0.002173714, 0.002038783, 0.00190428, 0.001849828, 0.001793447, 0.001771007", \
                        "0.002583002, 0.002595137, 0.002604505, 0.00262184, 0.002633676, 0.002653293, 0.002658169, 0.002531977, 0.002286529, 0.002017988, 0.001930286, 0.001838829, 0.001803144", \
                        "0.002543227, 0.002560026, 0.002572842, 0.002595808, 0.002610517, 0.002633677, 0.002647481, 0.002642044, 0.002529217, 0.002137353, 0.0020096, 0.001883708, 0.001834362", \
                        "0.002462877, 0.002488883, 0.002508842, 0.002544608, 0.002567148, 0.00260045, 0.002618523, 0.00264397, 0.002650925, 0.002493416, 0.002224033, 0.001986469, 0.001906252", \
                        "0.002394107, 0.002427093, 0.002452735, 0.002499271, 0.002528881, 0.002572615, 0.002595795, 0.00262653, 0.002642564, 0.002628532, 0.002477411, 0.00209026, 0.001977467" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_11x13_nand2_1") {
                    values ( \
                        "0.0239567, 0.02824193, 0.03253085, 0.04380702, 0.05508325, 0.08477494, 0.1144645, 0.1926391, 0.2708123, 0.4766494, 0.6824852, 1.224475, 1.766456", \
                        "0.02395652, 0.02824399, 0.03253115, 0.04381976, 0.05510341, 0.0848153, 0.1145035, 0.1926738, 0.2708477, 0.4766842, 0.6825188, 1.224508, 1.766489", \
                        "0.02629365, 0.02986364, 0.03359996, 0.04400695, 0.05510995, 0.08482585, 0.1145502, 0.1927632, 0.2709365, 0.4767688, 0.6826013, 1.224587, 1.766567", \
                        "0.03327221, 0.03605096, 0.0390849, 0.04790279, 0.05752386, 0.08509978, 0.1145538, 0.1927978, 0.2710368, 0.4768643, 0.6827015, 1.224679, 1.766659", \
                        "0.04045028, 0.04376426, 0.04663338, 0.05411214, 0.06260437, 0.08778997, 0.1152783, 0.1928008, 0.2710605, 0.4769541, 0.6828038, 1.224775, 1.766747", \
                        "0.05433995, 0.05842371, 0.06220996, 0.07120178, 0.07912475, 0.09977678, 0.1236469, 0.1943643, 0.2710509, 0.4771018, 0.6830344, 1.225019, 1.766967", \
                        "0.06653771, 0.07138609, 0.07587, 0.08630782, 0.09548507, 0.1161906, 0.137034, 0.2014803, 0.2734169, 0.4771098, 0.6830772, 1.225259, 1.767218", \
                        "0.09036913, 0.09691239, 0.1028614, 0.1165693, 0.1283496, 0.1543003, 0.1762849, 0.2303174, 0.2928241, 0.4800551, 0.6831216, 1.225504, 1.767748", \
                        "0.1103837, 0.1184177, 0.1257368, 0.142477, 0.1567466, 0.1876496, 0.2131652, 0.2685869, 0.3235688, 0.4949785, 0.6867615, 1.225508, 1.767851", \
                        "0.1490171, 0.1597655, 0.1696116, 0.1923821, 0.2118028, 0.2532955, 0.2867298, 0.3565274, 0.4136992, 0.5579784, 0.7264907, 1.228804, 1.768052", \
                        "0.1822626, 0.1949947, 0.2067497, 0.2342749, 0.2579785, 0.3089313, 0.3497503, 0.4333049, 0.4999662, 0.6432517, 0.7927122, 1.256336, 1.771464" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=1 rise; largest receiver capacitance there: rise A=1, fall A=1 */
                cell_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.02628544, 0.02857325, 0.03083579, 0.03672283, 0.04256107, 0.05782439, 0.07302579, 0.1129658, 0.1528662, 0.257883, 0.3628807, 0.639332, 0.9157727", \
                        "0.0303229, 0.03265412, 0.03495601, 0.0409236, 0.04681091, 0.06214088, 0.07738589, 0.1173888, 0.157317, 0.2623641, 0.3673742, 0.6438389, 0.9202839", \
                        "0.03838087, 0.04101017, 0.04353809, 0.04971997, 0.05568067, 0.07114708, 0.08645795, 0.1265085, 0.1664802, 0.2715944, 0.3766327, 0.6531261, 0.9295831", \
                        "0.04526573, 0.04837745, 0.05132144, 0.05851954, 0.06519257, 0.08128963, 0.09669111, 0.1368781, 0.176862, 0.2819901, 0.3870667, 0.6635983, 0.9400697", \
                        "0.05054239, 0.05418041, 0.05758783, 0.0657745, 0.07320072, 0.0908022, 0.1068643, 0.1471787, 0.187238, 0.2923326, 0.3974488, 0.674025, 0.9505151", \
                        "0.05879423, 0.06356969, 0.06801293, 0.07853253, 0.08784514, 0.1089954, 0.1274831, 0.1707055, 0.2109986, 0.3163605, 0.4213966, 0.6979943, 0.9745384", \
                        "0.06373654, 0.06952328, 0.0748897, 0.0875428, 0.09866392, 0.123512, 0.1446144, 0.1921673, 0.2345238, 0.3402614, 0.4454451, 0.7219028, 0.998504", \
                        "0.06833293, 0.07613005, 0.0833419, 0.1002652, 0.1150391, 0.1476714, 0.1747998, 0.2330908, 0.2821288, 0.3948454, 0.5005231, 0.7773894, 1.053689", \
                        "0.06753801, 0.07705859, 0.08585383, 0.1064482, 0.1243813, 0.1638082, 0.1963699, 0.2652977, 0.3215434, 0.4455002, 0.5551283, 0.8327242, 1.109304", \
                        "0.05541576, 0.06824299, 0.08007724, 0.1077437, 0.1317843, 0.1844732, 0.2277493, 0.3184098, 0.3908468, 0.5424239, 0.668561, 0.9591837, 1.236785", \
                        "0.03586626, 0.05137456, 0.06568107, 0.09914065, 0.1282315, 0.1919861, 0.2443103, 0.3536423, 0.4404787, 0.6193047, 0.7631402, 1.080246, 1.363247" \
                    );
                }
                cell_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.03773745, 0.04092322, 0.04407829, 0.05228242, 0.06039482, 0.08154626, 0.1025587, 0.157653, 0.2126222, 0.3571896, 0.5016745, 0.8820172, 1.262311", \
                        "0.04305181, 0.04626946, 0.04945302, 0.05772197, 0.06588304, 0.08714001, 0.1082248, 0.1634195, 0.2184368, 0.3630604, 0.5075686, 0.8879374, 1.26824", \
                        "0.0563968, 0.05959927, 0.06277525, 0.07105129, 0.07923821, 0.1005543, 0.121679, 0.1769601, 0.2320578, 0.3767886, 0.5213449, 0.9017672, 1.282091", \
                        "0.07243096, 0.07561702, 0.07874746, 0.08695242, 0.0951023, 0.1163861, 0.137521, 0.1928093, 0.2478699, 0.3926783, 0.537277, 0.9177517, 1.298099", \
                        "0.08678127, 0.09066131, 0.09432508, 0.1031247, 0.1112187, 0.1324256, 0.1535869, 0.2088139, 0.2638811, 0.4086117, 0.5532399, 0.9337514, 1.314112", \
                        "0.1146865, 0.1197783, 0.1245816, 0.1361016, 0.1464115, 0.1698007, 0.1908009, 0.2459584, 0.3010065, 0.4456284, 0.5901103, 0.9706728, 1.351078", \
                        "0.1382852, 0.1444291, 0.1502118, 0.1640809, 0.176463, 0.2044128, 0.2280751, 0.2833585, 0.3383326, 0.4828898, 0.6273401, 1.007652, 1.388067", \
                        "0.1839728, 0.19212, 0.1998014, 0.2182326, 0.2346706, 0.2716624, 0.3027476, 0.3692171, 0.4248221, 0.5691147, 0.713442, 1.093483, 1.473427", \
                        "0.2228087, 0.2326169, 0.2418532, 0.2640646, 0.2839034, 0.328586, 0.3660829, 0.445871, 0.5102682, 0.6556683, 0.7998463, 1.179664, 1.559514", \
                        "0.2993808, 0.3121229, 0.3241834, 0.3533451, 0.3795416, 0.4388169, 0.4886758, 0.5945683, 0.6794616, 0.8545235, 0.9996677, 1.378852, 1.758498", \
                        "0.3664788, 0.3814508, 0.3956955, 0.4302643, 0.4614432, 0.5324726, 0.5925215, 0.7204217, 0.8228896, 1.033096, 1.198638, 1.578565, 1.957784" \
                    );
                }
                fall_transition ("del_11x13_nand2_1") {
                    values ( \
                        "0.01725125, 0.02017816, 0.02310709, 0.03081432, 0.03851104, 0.05876834, 0.07902063, 0.1323386, 0.1856531, 0.32603, 0.466405, 0.8360264, 1.205641", \
                        "0.01728003, 0.02019615, 0.02311824, 0.03082067, 0.03852351, 0.05879794, 0.07905758, 0.1323709, 0.1856821, 0.3260596, 0.466433, 0.836054, 1.205669", \
                        "0.01973922, 0.0222613, 0.0248654, 0.0319437, 0.03922042, 0.0588836, 0.07907983, 0.132436, 0.1857497, 0.3261253, 0.4664998, 0.836121, 1.205734", \
                        "0.02421337, 0.02679627, 0.0293483, 0.03588108, 0.04243042, 0.06085307, 0.08008116, 0.1324559, 0.1858181, 0.3262288, 0.4665796, 0.8362019, 1.205813", \
                        "0.02868814, 0.03136701, 0.0339813, 0.04069682, 0.04726041, 0.06436703, 0.08259782, 0.1333642, 0.1858539, 0.3263405, 0.4666886, 0.8362732, 1.205889", \
                        "0.03855436, 0.0415949, 0.04450681, 0.05174756, 0.0585993, 0.07583647, 0.09258824, 0.1390767, 0.1889709, 0.3263675, 0.4668502, 0.836481, 1.206074", \
                        "0.04765198, 0.05107249, 0.05431933, 0.06227443, 0.06965108, 0.08760138, 0.1046224, 0.1485523, 0.1955577, 0.3284851, 0.4669267, 0.8367669, 1.206288", \
                        "0.06660873, 0.07081006, 0.0747717, 0.0843654, 0.09304502, 0.1134301, 0.1318449, 0.1767519, 0.2200939, 0.3416982, 0.4733209, 0.8368809, 1.206752", \
                        "0.08381457, 0.08866065, 0.09324239, 0.1042744, 0.1142057, 0.1371312, 0.1573263, 0.2047239, 0.2489091, 0.3635436, 0.4878427, 0.8402713, 1.206839", \
                        "0.1196877, 0.1256827, 0.1313734, 0.1451518, 0.1575228, 0.1858054, 0.2101205, 0.2648434, 0.312987, 0.4294813, 0.5424925, 0.8670555, 1.21755", \
                        "0.1520973, 0.1590022, 0.1656079, 0.1816214, 0.1960692, 0.2290345, 0.2571786, 0.3193312, 0.3724119, 0.4954409, 0.6099653, 0.9136754, 1.246432" \
                    );
                }
                receiver_capacitance1_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.001920183, 0.001923206, 0.001925966, 0.001931442, 0.001935239, 0.001941238, 0.001944525, 0.00194871, 0.001950612, 0.00195273, 0.001953598, 0.00195981, 0.00195486", \
                        "0.001950447, 0.001951881, 0.001953042, 0.001955279, 0.001956507, 0.001960431, 0.001963553, 0.001967834, 0.001969898, 0.001972285, 0.001973292, 0.00197436, 0.001974784", \
                        "0.001972613, 0.001973162, 0.001973659, 0.001974657, 0.001975406, 0.001976417, 0.001976464, 0.001977081, 0.001978834, 0.001981027, 0.001982007, 0.001983085, 0.001983522", \
                        "0.001982314, 0.001982541, 0.001982748, 0.001983196, 0.001983549, 0.00198407, 0.001984236, 0.001983285, 0.001981986, 0.00198383, 0.001984709, 0.001985715, 0.001986136", \
                        "0.001987517, 0.001987592, 0.001987668, 0.001987869, 0.001988043, 0.001988259, 0.001989711, 0.001987634, 0.001986358, 0.001985169, 0.001985942, 0.001986864, 0.001989536", \
                        "0.001994007, 0.001993895, 0.001993798, 0.001993631, 0.001993509, 0.001993313, 0.001993154, 0.001992535, 0.001991802, 0.001989195, 0.001987335, 0.001988066, 0.001988404", \
                        "0.00199758, 0.001997375, 0.00199784, 0.001996835, 0.001996555, 0.001996128, 0.001996762, 0.00199516, 0.001994556, 0.001992486, 0.001990793, 0.001988657, 0.001988938", \
                        "0.002002306, 0.00200198, 0.002001686, 0.002001083, 0.002000617, 0.001999808, 0.001999246, 0.001998327, 0.001997691, 0.001996192, 0.00199481, 0.001992045, 0.001989575", \
                        "0.002005279, 0.002004924, 0.002004599, 0.002003876, 0.00200376, 0.002002151, 0.002001345, 0.00200017, 0.00199947, 0.001998121, 0.001997052, 0.001994651, 0.001992558", \
                        "0.00200914, 0.002008786, 0.002008454, 0.002007692, 0.002007035, 0.002005724, 0.002004742, 0.002003116, 0.002002077, 0.002000511, 0.001999504, 0.001997531, 0.001996127", \
                        "0.002011224, 0.002010892, 0.002010578, 0.002009841, 0.002009193, 0.002007854, 0.002006815, 0.002005012, 0.002003821, 0.002002098, 0.002001068, 0.001999181, 0.002001209" \
                    );
                }
                receiver_capacitance1_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.002085034, 0.002100536, 0.00211277, 0.002135549, 0.002151073, 0.002173024, 0.002183677, 0.002195814, 0.002200805, 0.002205978, 0.002207984, 0.002215736, 0.002210781", \
                        "0.002132784, 0.002143224, 0.002153724, 0.002169061, 0.002180343, 0.002196112, 0.002205216, 0.002216579, 0.002221367, 0.002226391, 0.002228353, 0.002230339, 0.002231099", \
                        "0.002193677, 0.002198665, 0.002203086, 0.002212487, 0.00221948, 0.002230857, 0.002236871, 0.002243031, 0.002246778, 0.002251405, 0.002253264, 0.002255177, 0.002255916", \
                        "0.002236448, 0.002239405, 0.002242013, 0.002247671, 0.002252072, 0.002259907, 0.002264571, 0.002270169, 0.002272019, 0.002274631, 0.002276384, 0.002278224, 0.002278945", \
                        "0.00226749, 0.002269674, 0.002271566, 0.00227561, 0.002278739, 0.002284505, 0.00228863, 0.002292907, 0.002294751, 0.00229501, 0.002296665, 0.002298441, 0.002302032", \
                        "0.002317168, 0.002318847, 0.002320259, 0.002323137, 0.002325236, 0.002328959, 0.002331343, 0.002334805, 0.002336295, 0.002336877, 0.002336618, 0.002334567, 0.002335227", \
                        "0.002350582, 0.002351829, 0.002352886, 0.002355056, 0.002356622, 0.002359332, 0.002360998, 0.002363404, 0.002364459, 0.002364564, 0.002362941, 0.002359953, 0.002360547", \
                        "0.002414794, 0.002410714, 0.002407563, 0.002401759, 0.002397922, 0.002392314, 0.002390131, 0.002389402, 0.002387228, 0.00238629, 0.002388213, 0.002381354, 0.002383584", \
                        "0.002450596, 0.002446031, 0.002442131, 0.002433705, 0.002427235, 0.002415878, 0.002409221, 0.002400501, 0.002396617, 0.002392146, 0.002390336, 0.002387032, 0.00238563", \
                        "0.002489723, 0.002481502, 0.002475303, 0.002464299, 0.002457197, 0.002445316, 0.002437076, 0.002422931, 0.002414812, 0.002404586, 0.002399994, 0.002394456, 0.002391506", \
                        "0.002522438, 0.002510011, 0.002500743, 0.002484396, 0.002474368, 0.002459617, 0.002451184, 0.00243778, 0.002427936, 0.002414392, 0.002407718, 0.002399845, 0.002399178" \
                    );
                }
                receiver_capacitance2_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.002126429, 0.002125956, 0.002125708, 0.002125556, 0.002125712, 0.002126385, 0.002126962, 0.002127938, 0.002128464, 0.00212911, 0.002129393, 0.002129851, 0.002129822", \
                        "0.002168471, 0.002163515, 0.002159543, 0.002151912, 0.002146947, 0.002139059, 0.002134852, 0.002129653, 0.002127348, 0.002124832, 0.002123815, 0.002122763, 0.002122354", \
                        "0.002274245, 0.002259281, 0.002246951, 0.002222921, 0.002206462, 0.002180596, 0.002166532, 0.002148376, 0.002139954, 0.002130508, 0.002126609, 0.002122514, 0.0021209", \
                        "0.002389214, 0.002364934, 0.002344825, 0.002304501, 0.002276098, 0.002230539, 0.002205191, 0.002172564, 0.002157551, 0.002140347, 0.002133219, 0.002125714, 0.002122757", \
                        "0.00250033, 0.002456467, 0.002428853, 0.00237882, 0.002342094, 0.00227965, 0.002243722, 0.002197045, 0.002175413, 0.002150812, 0.002140489, 0.002129603, 0.002125337", \
                        "0.002726152, 0.002695077, 0.002655246, 0.002539492, 0.002463881, 0.002382469, 0.002329314, 0.002253121, 0.002216674, 0.002175133, 0.002157806, 0.00213921, 0.002131854", \
                        "0.002765234, 0.002759637, 0.0027499, 0.002699531, 0.002620933, 0.002459704, 0.00240215, 0.002307324, 0.002257411, 0.002199404, 0.002175019, 0.002149078, 0.002138691", \
                        "0.002775294, 0.002775259, 0.002775074, 0.002772792, 0.002764329, 0.00268573, 0.002558269, 0.002413512, 0.002346606, 0.002254563, 0.002214536, 0.002171666, 0.002154639", \
                        "0.002777577, 0.002777763, 0.002777907, 0.00277808, 0.00277764, 0.002764067, 0.002711014, 0.002496556, 0.002419066, 0.002307879, 0.002253391, 0.00219409, 0.002170346", \
                        "0.002779751, 0.00278003, 0.002780282, 0.002780841, 0.002781271, 0.002781814, 0.002779913, 0.002720725, 0.002581193, 0.002414683, 0.002339111, 0.002245021, 0.002206293", \
                        "0.002780909, 0.002781193, 0.002781456, 0.002782064, 0.002782572, 0.00278355, 0.002784093, 0.002776689, 0.002725563, 0.002492118, 0.002413191, 0.002294407, 0.002241726" \
                    );
                }
                receiver_capacitance2_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.002199091, 0.002190122, 0.002182465, 0.00216742, 0.002157573, 0.002143538, 0.002136791, 0.002129261, 0.002126237, 0.002123183, 0.002122013, 0.00212101, 0.002120397", \
                        "0.002304694, 0.002290285, 0.002278724, 0.00225702, 0.002242942, 0.002222437, 0.002212074, 0.002200263, 0.002195364, 0.002190277, 0.002188309, 0.002186323, 0.002185566", \
                        "0.002446485, 0.002409971, 0.002382579, 0.002334386, 0.002304634, 0.002262063, 0.002240548, 0.002214511, 0.002203377, 0.002191565, 0.002186865, 0.002182042, 0.002180174", \
                        "0.002573092, 0.00254596, 0.002514294, 0.002429156, 0.002370447, 0.002298741, 0.00226369, 0.002221694, 0.002203177, 0.002183154, 0.002175272, 0.002167143, 0.002163986", \
                        "0.002574421, 0.002567053, 0.002556794, 0.002514398, 0.002457102, 0.002337548, 0.002287025, 0.002228691, 0.002203271, 0.002175266, 0.002164208, 0.002152775, 0.002148102", \
                        "0.002531335, 0.002529524, 0.002527846, 0.002522595, 0.002513029, 0.002452581, 0.002366133, 0.00225048, 0.002208712, 0.002163672, 0.002144612, 0.002127973, 0.002120574", \
                        "0.002499052, 0.00249776, 0.002496655, 0.002494289, 0.002492013, 0.002477411, 0.002437669, 0.002290687, 0.002225252, 0.002162938, 0.002138718, 0.002112996, 0.002102692", \
                        "0.002435952, 0.00244, 0.002443119, 0.002448852, 0.002452614, 0.002457882, 0.002457733, 0.002416429, 0.002326754, 0.002199747, 0.002158543, 0.002117727, 0.002096181", \
                        "0.002400635, 0.002405172, 0.002409045, 0.00241741, 0.002423819, 0.002435049, 0.002441489, 0.002442849, 0.002410218, 0.002257266, 0.002194378, 0.002136296, 0.002112512", \
                        "0.002361989, 0.00237019, 0.002376369, 0.002387329, 0.002394385, 0.002406174, 0.00241432, 0.002428204, 0.002434307, 0.002393698, 0.002296112, 0.002181367, 0.002144812", \
                        "0.002329499, 0.00234191, 0.002351221, 0.002367469, 0.002377459, 0.002392131, 0.002400484, 0.002414315, 0.002423363, 0.002427521, 0.002386701, 0.002229695, 0.002176398" \
                    );
                }
                related_pin : "B";
                rise_transition ("del_11x13_nand2_1") {
                    values ( \
                        "0.03166868, 0.03597681, 0.04027916, 0.05159961, 0.06291113, 0.09268301, 0.1224357, 0.2007326, 0.2789923, 0.4849788, 0.6909106, 1.233055, 1.775131", \
                        "0.03166758, 0.03598121, 0.04028801, 0.05161936, 0.06294721, 0.0927175, 0.1224748, 0.2007688, 0.2790266, 0.4850138, 0.6909443, 1.233089, 1.775165", \
                        "0.03223877, 0.03628373, 0.040397, 0.05161812, 0.06294715, 0.09274537, 0.1225183, 0.2008648, 0.2791094, 0.4850954, 0.6910264, 1.233169, 1.775244", \
                        "0.03668568, 0.04019401, 0.04380761, 0.05372742, 0.06408412, 0.09275857, 0.1225302, 0.2009106, 0.2792316, 0.4851961, 0.6911203, 1.233265, 1.775335", \
                        "0.0432856, 0.04633936, 0.04952753, 0.05840611, 0.06784678, 0.09452306, 0.1228001, 0.200882, 0.2792105, 0.4852862, 0.691231, 1.233357, 1.775423", \
                        "0.05749989, 0.06143163, 0.06509997, 0.07393339, 0.08176693, 0.1045125, 0.1295873, 0.2019385, 0.2792526, 0.4853983, 0.6914884, 1.233577, 1.775649", \
                        "0.07007826, 0.07466767, 0.07893055, 0.08910821, 0.09817196, 0.1192257, 0.1415669, 0.2081007, 0.2810448, 0.4854119, 0.6915216, 1.233822, 1.775854", \
                        "0.09513306, 0.1011718, 0.1067484, 0.1198497, 0.1313222, 0.1569585, 0.1788752, 0.2348641, 0.2988745, 0.4879205, 0.6915939, 1.234094, 1.776367", \
                        "0.1164076, 0.1237989, 0.1306152, 0.146473, 0.1602184, 0.1904632, 0.2158202, 0.2714818, 0.3281385, 0.5019733, 0.694832, 1.234095, 1.776458", \
                        "0.1570356, 0.1670988, 0.1763758, 0.1979729, 0.2165891, 0.2569349, 0.2898206, 0.3592461, 0.4163861, 0.5630459, 0.7330124, 1.237236, 1.776645", \
                        "0.1909572, 0.2032067, 0.2145143, 0.2409847, 0.2638932, 0.3133286, 0.3534479, 0.4362313, 0.5027311, 0.6466544, 0.7979006, 1.26391, 1.779867" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
