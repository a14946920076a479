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
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (9 and 63 of 576), 11 x 13 (0 and 0 of 1920) */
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
                        "0.02233173, 0.02466741, 0.0269688, 0.0329266, 0.03880352, 0.05411991, 0.06934611, 0.1093145, 0.1492266, 0.2542558, 0.3592583, 0.6357145, 0.9121571", \
                        "0.02626825, 0.02864086, 0.03097854, 0.03702039, 0.04292888, 0.05836562, 0.07365933, 0.1137127, 0.1536626, 0.258733, 0.3637522, 0.6402264, 0.916675", \
                        "0.03509626, 0.03803491, 0.04075492, 0.04708395, 0.05304864, 0.0685572, 0.08389962, 0.1239876, 0.1639999, 0.2691443, 0.3741945, 0.6507035, 0.9271653", \
                        "0.04161501, 0.0454181, 0.04893487, 0.0571881, 0.06441803, 0.08059959, 0.09594674, 0.1359685, 0.175994, 0.281187, 0.3862655, 0.6628015, 0.9392758", \
                        "0.04616295, 0.05068589, 0.05486322, 0.06466602, 0.07323683, 0.09224047, 0.1082055, 0.1481504, 0.1881399, 0.29327, 0.3983614, 0.6749154, 0.9513921", \
                        "0.05269727, 0.05859578, 0.06404071, 0.07679834, 0.08792947, 0.1125181, 0.1328207, 0.1765575, 0.2164625, 0.3214258, 0.4263234, 0.7028799, 0.9793693", \
                        "0.0561262, 0.06316761, 0.06966462, 0.08487967, 0.09814835, 0.1274115, 0.1516803, 0.2030674, 0.2450551, 0.3498667, 0.4546845, 0.7309119, 1.007381", \
                        "0.0579849, 0.06715917, 0.07563429, 0.09548952, 0.1128075, 0.1509435, 0.182374, 0.2490678, 0.3028475, 0.4159183, 0.5204864, 0.796213, 1.072087", \
                        "0.05522908, 0.06612761, 0.0762076, 0.09983657, 0.1204696, 0.1659554, 0.2034282, 0.282816, 0.3466186, 0.4791157, 0.5867434, 0.8620193, 1.137688", \
                        "0.04018964, 0.05423322, 0.06722382, 0.09779116, 0.1245598, 0.1837317, 0.2328035, 0.336046, 0.4189881, 0.5902515, 0.7263098, 1.014638, 1.28967", \
                        "0.01860395, 0.03514195, 0.05047368, 0.08657129, 0.1182357, 0.1884452, 0.2468117, 0.3698557, 0.4686889, 0.6723953, 0.833626, 1.16581, 1.442542" \
                    );
                }
                cell_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.02876329, 0.03213508, 0.0354321, 0.04388215, 0.05213303, 0.0734484, 0.09452016, 0.1496569, 0.2046281, 0.3491786, 0.4936476, 0.8739652, 1.254245", \
                        "0.03377153, 0.03710668, 0.04039689, 0.04888441, 0.05724036, 0.07879214, 0.1000239, 0.1553837, 0.2104627, 0.355141, 0.4996637, 0.880039, 1.26034", \
                        "0.04710891, 0.05029309, 0.05347409, 0.06181858, 0.07010473, 0.09160164, 0.1129519, 0.1685958, 0.2238449, 0.3687507, 0.513378, 0.8938702, 1.274219", \
                        "0.06121096, 0.06527591, 0.06901814, 0.07762053, 0.08577114, 0.107112, 0.1284029, 0.1840512, 0.2393809, 0.3844571, 0.5291807, 0.9097868, 1.290186", \
                        "0.07303238, 0.07790218, 0.08237239, 0.09277444, 0.101813, 0.1229822, 0.1443381, 0.1998012, 0.2551199, 0.4002199, 0.5450072, 0.92571, 1.306146", \
                        "0.09590554, 0.1023739, 0.1082973, 0.1220186, 0.13386, 0.1596352, 0.1812276, 0.2365727, 0.2918315, 0.4368953, 0.5815873, 0.9624586, 1.342976", \
                        "0.1152137, 0.1230408, 0.1302104, 0.1467972, 0.1610679, 0.1919948, 0.2174669, 0.2737556, 0.3288867, 0.4738984, 0.6185911, 0.9992446, 1.379835", \
                        "0.1527173, 0.1630921, 0.1726115, 0.1946927, 0.2137126, 0.2548381, 0.2884084, 0.3584163, 0.415085, 0.5596903, 0.7043038, 1.084742, 1.464926", \
                        "0.1849607, 0.1973346, 0.208736, 0.2353011, 0.2582415, 0.3079538, 0.348534, 0.4326793, 0.4993495, 0.6459997, 0.7904128, 1.170724, 1.550836", \
                        "0.2497686, 0.2656383, 0.2803417, 0.3148871, 0.3450176, 0.410839, 0.4648717, 0.5767009, 0.6647515, 0.8438202, 0.9898605, 1.369457, 1.749407", \
                        "0.3076954, 0.3262198, 0.3434418, 0.3840973, 0.4197897, 0.4986601, 0.5633826, 0.6985237, 0.8048767, 1.020026, 1.187985, 1.568919, 1.948428" \
                    );
                }
                fall_transition ("del_11x13_nand2_1") {
                    values ( \
                        "0.01725595, 0.02018502, 0.02311436, 0.03081438, 0.03851067, 0.0587688, 0.07902069, 0.1323391, 0.1856526, 0.3260303, 0.4664047, 0.8360265, 1.205641", \
                        "0.01725189, 0.02015652, 0.02309725, 0.03081923, 0.03854005, 0.05880569, 0.07905782, 0.1323715, 0.185683, 0.3260596, 0.4664324, 0.8360542, 1.205669", \
                        "0.0224985, 0.02459806, 0.02681981, 0.0331274, 0.03988518, 0.05895079, 0.07907016, 0.1324515, 0.1857679, 0.3261338, 0.4665037, 0.8361179, 1.205733", \
                        "0.02872876, 0.03150816, 0.03413847, 0.0402894, 0.04593048, 0.06252669, 0.08071344, 0.1325577, 0.1858894, 0.3262217, 0.4665747, 0.8361988, 1.205813", \
                        "0.03440893, 0.03750743, 0.04041301, 0.04743233, 0.05381481, 0.06883335, 0.08528956, 0.1338527, 0.1859418, 0.3263393, 0.4666931, 0.8362794, 1.205885", \
                        "0.04618548, 0.05000957, 0.0535385, 0.06194423, 0.06944685, 0.0867645, 0.1020058, 0.1438186, 0.1909034, 0.3264736, 0.4669076, 0.8364747, 1.2061", \
                        "0.05656956, 0.06104867, 0.06519795, 0.07490811, 0.08347218, 0.1029519, 0.1198835, 0.1595691, 0.2021658, 0.3292565, 0.4669466, 0.8366769, 1.206289", \
                        "0.07725504, 0.08308781, 0.08843976, 0.1008936, 0.1116965, 0.1358164, 0.156368, 0.2018135, 0.2410305, 0.3515238, 0.4766011, 0.8370088, 1.206726", \
                        "0.09527177, 0.1022207, 0.108588, 0.1234286, 0.1362632, 0.1645585, 0.1883768, 0.2399261, 0.2835212, 0.3868073, 0.5008461, 0.8407138, 1.206997", \
                        "0.1315007, 0.1405129, 0.148835, 0.1681535, 0.1848611, 0.22154, 0.2517578, 0.3164164, 0.3693723, 0.4852349, 0.5867908, 0.8849094, 1.221626", \
                        "0.1637026, 0.1743694, 0.1842002, 0.2071555, 0.2270616, 0.270783, 0.3067465, 0.3827626, 0.4444055, 0.5760616, 0.6868585, 0.9602923, 1.269559" \
                    );
                }
                receiver_capacitance1_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.001789177, 0.00180356, 0.001815658, 0.001839555, 0.001855937, 0.001881159, 0.001895062, 0.001912686, 0.001920555, 0.001929189, 0.001932686, 0.00194156, 0.00193772", \
                        "0.001860919, 0.00186662, 0.001871763, 0.001880435, 0.001890579, 0.001908486, 0.001919131, 0.001933473, 0.001940517, 0.001948947, 0.001952469, 0.001956184, 0.001957649", \
                        "0.001920732, 0.001922208, 0.001923586, 0.001926877, 0.001929711, 0.001931566, 0.001937437, 0.001946929, 0.001952086, 0.001958508, 0.00196155, 0.001965047, 0.001966465", \
                        "0.001945251, 0.001945827, 0.001946354, 0.001947585, 0.001948652, 0.001948173, 0.001950478, 0.001954162, 0.001957177, 0.00196235, 0.001964828, 0.001967818, 0.001969156", \
                        "0.001957426, 0.001957601, 0.001957801, 0.00195831, 0.001958758, 0.001957537, 0.001962398, 0.001963252, 0.001961994, 0.001964395, 0.001966541, 0.00196911, 0.001972605", \
                        "0.001971459, 0.00197122, 0.001971035, 0.001970733, 0.001970583, 0.001968929, 0.001968997, 0.001969371, 0.001969675, 0.001969579, 0.001968699, 0.001970737, 0.00197169", \
                        "0.001978609, 0.001978189, 0.001977842, 0.001977161, 0.001976699, 0.001974862, 0.001974519, 0.001974112, 0.001976163, 0.001973514, 0.001972696, 0.001971612, 0.00197242", \
                        "0.00198715, 0.00198658, 0.001986062, 0.001984972, 0.001984164, 0.001982031, 0.001981238, 0.001980057, 0.001979394, 0.001978375, 0.001977613, 0.001975458, 0.001973373", \
                        "0.001991895, 0.001991279, 0.001990725, 0.001989512, 0.001988557, 0.001986135, 0.001985009, 0.001983343, 0.001982439, 0.001981089, 0.001980234, 0.001978406, 0.001976575", \
                        "0.00199767, 0.001997066, 0.001996515, 0.001995266, 0.001994236, 0.001991646, 0.001990284, 0.001988029, 0.001988291, 0.001984726, 0.001984772, 0.001981871, 0.001980533", \
                        "0.002000649, 0.002000097, 0.001999586, 0.001998404, 0.001997403, 0.001995355, 0.001993367, 0.001990882, 0.001989341, 0.001987046, 0.001985755, 0.001983823, 0.001985884" \
                    );
                }
                receiver_capacitance1_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.001981364, 0.002008682, 0.002030968, 0.002073207, 0.002100677, 0.002140478, 0.002160216, 0.002183049, 0.002192543, 0.002202451, 0.00220631, 0.002215924, 0.002211708", \
                        "0.002058736, 0.002075031, 0.002089046, 0.002117378, 0.002133955, 0.002166219, 0.002183264, 0.002203837, 0.00221265, 0.002221991, 0.002225665, 0.002229402, 0.002230836", \
                        "0.002148224, 0.002153063, 0.0021578, 0.002169111, 0.002178411, 0.002195117, 0.00220471, 0.002215632, 0.002222557, 0.002230304, 0.00223347, 0.002236759, 0.00223804", \
                        "0.002203791, 0.002203198, 0.002203214, 0.002204859, 0.002207439, 0.00221423, 0.002219345, 0.002223213, 0.002227516, 0.002233519, 0.002236112, 0.002238892, 0.002239999", \
                        "0.002238866, 0.002235498, 0.002233084, 0.002229485, 0.002228104, 0.002228391, 0.002230826, 0.002233847, 0.00223289, 0.002235677, 0.002237723, 0.002240009, 0.002243596", \
                        "0.002292334, 0.002285294, 0.00227955, 0.00226851, 0.002261342, 0.002251823, 0.00224668, 0.002243725, 0.002242973, 0.002241829, 0.002240506, 0.002241705, 0.002242257", \
                        "0.002327226, 0.002318475, 0.002311553, 0.002297778, 0.002288037, 0.002272528, 0.002264379, 0.002253579, 0.002253061, 0.002247305, 0.002245314, 0.002243115, 0.002243268", \
                        "0.002377901, 0.002365631, 0.002356222, 0.002338787, 0.002326861, 0.002306451, 0.002292962, 0.002275377, 0.002267034, 0.002257919, 0.002253925, 0.002248571, 0.002245406", \
                        "0.002419361, 0.002402525, 0.002389675, 0.002366627, 0.002351846, 0.002328509, 0.002313565, 0.002291919, 0.002280528, 0.002266907, 0.002260946, 0.002253995, 0.002250154", \
                        "0.002501874, 0.002475434, 0.002455449, 0.002419621, 0.002397026, 0.002363596, 0.002345414, 0.002318908, 0.002305989, 0.002283865, 0.002275597, 0.002263114, 0.002257999", \
                        "0.002571027, 0.002538017, 0.002512354, 0.002465765, 0.002436109, 0.002392265, 0.002368995, 0.002337599, 0.00232113, 0.002297475, 0.00228527, 0.002270547, 0.002267833" \
                    );
                }
                receiver_capacitance2_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.002171568, 0.002165403, 0.002160543, 0.002151576, 0.002145744, 0.002137121, 0.002132148, 0.002125629, 0.002122697, 0.002119538, 0.002118276, 0.002117115, 0.002116451", \
                        "0.002245443, 0.002227902, 0.002214552, 0.002190981, 0.002175979, 0.002154119, 0.002143006, 0.002129538, 0.00212338, 0.002116276, 0.002113401, 0.002110416, 0.002109252", \
                        "0.002427747, 0.002383402, 0.00234999, 0.002291756, 0.002256319, 0.002206779, 0.002181568, 0.002151122, 0.002137791, 0.002123263, 0.002117197, 0.002110731, 0.002108201", \
                        "0.002625968, 0.002555544, 0.002503512, 0.002410566, 0.002352672, 0.00227065, 0.002229364, 0.002179893, 0.002158127, 0.00213432, 0.002124674, 0.002114507, 0.002110443", \
                        "0.002813275, 0.00273054, 0.002653633, 0.002522646, 0.002445823, 0.002334325, 0.002277189, 0.002209045, 0.002179048, 0.002146269, 0.002132882, 0.002118968, 0.002113432", \
                        "0.002957169, 0.002938356, 0.002908884, 0.002789604, 0.00265804, 0.002474033, 0.002385776, 0.002276291, 0.002227651, 0.002174262, 0.002152616, 0.002129776, 0.002120831", \
                        "0.002970393, 0.002968186, 0.002963036, 0.002926707, 0.00285252, 0.002611348, 0.002487599, 0.002341949, 0.002275794, 0.002202347, 0.002172348, 0.002140965, 0.002128545", \
                        "0.002969738, 0.002970204, 0.002970578, 0.002970308, 0.002965095, 0.002892289, 0.002741142, 0.00248409, 0.002382591, 0.002266304, 0.002217759, 0.002166686, 0.002146618", \
                        "0.002967894, 0.002968444, 0.002968935, 0.002969971, 0.002970483, 0.002960489, 0.002907969, 0.002629983, 0.002482617, 0.002328384, 0.00226251, 0.002192269, 0.002164478", \
                        "0.00296498, 0.002965536, 0.002966043, 0.002967189, 0.002968126, 0.002969846, 0.002969154, 0.002906882, 0.002735623, 0.002462707, 0.002361674, 0.002250414, 0.00220539", \
                        "0.002963266, 0.00296378, 0.002964254, 0.002965351, 0.002966276, 0.002968156, 0.002969467, 0.002963456, 0.002906444, 0.002595416, 0.002454696, 0.002306882, 0.002245718" \
                    );
                }
                receiver_capacitance2_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.00193426, 0.001911219, 0.001892884, 0.001859084, 0.0018377, 0.001807587, 0.001793103, 0.00177684, 0.001770272, 0.001763571, 0.001761016, 0.001758618, 0.001757481", \
                        "0.002055429, 0.002013125, 0.001980514, 0.001921865, 0.001885954, 0.001833216, 0.001807096, 0.001776703, 0.001763977, 0.001750624, 0.001745401, 0.0017401, 0.001738067", \
                        "0.002413758, 0.002301531, 0.002223504, 0.002101989, 0.002029289, 0.001926777, 0.001875837, 0.001815928, 0.001789733, 0.001761652, 0.00175047, 0.001738987, 0.001734543", \
                        "0.002679086, 0.002629963, 0.002564408, 0.002363266, 0.002210395, 0.002041898, 0.001962095, 0.001868156, 0.001826877, 0.001782101, 0.001764124, 0.001745574, 0.001738372", \
                        "0.002698958, 0.002692783, 0.002677667, 0.002589824, 0.002453157, 0.002162049, 0.002049006, 0.00192065, 0.001864662, 0.001803857, 0.001779155, 0.001753584, 0.001743674", \
                        "0.002660293, 0.002667151, 0.002672465, 0.002678244, 0.002665749, 0.002515542, 0.002295056, 0.002042127, 0.001952055, 0.001854288, 0.001814884, 0.001773317, 0.001757075", \
                        "0.002629959, 0.002638208, 0.002645066, 0.002658513, 0.00266657, 0.002646127, 0.002538664, 0.002173999, 0.002039101, 0.00190457, 0.001850249, 0.001793447, 0.001771007", \
                        "0.00258301, 0.002595143, 0.00260451, 0.002621845, 0.002633678, 0.0026533, 0.002658119, 0.002531469, 0.002286387, 0.002018178, 0.0019306, 0.001839189, 0.001803308", \
                        "0.002543235, 0.002560033, 0.002572847, 0.002595812, 0.002610518, 0.00263368, 0.002647501, 0.002641876, 0.002528842, 0.002137482, 0.002009855, 0.001883987, 0.001834583", \
                        "0.002462893, 0.002488897, 0.002508854, 0.002544616, 0.002567152, 0.002600454, 0.002618526, 0.002643992, 0.002650889, 0.002493115, 0.002223985, 0.001986594, 0.001906431", \
                        "0.002394126, 0.002427109, 0.002452748, 0.002499279, 0.002528886, 0.00257262, 0.002595798, 0.002626543, 0.002642574, 0.002628394, 0.002477172, 0.002090357, 0.001977634" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_11x13_nand2_1") {
                    values ( \
                        "0.02396639, 0.02824849, 0.03253118, 0.04380702, 0.05508325, 0.08477494, 0.1144645, 0.1926391, 0.2708123, 0.4766494, 0.6824852, 1.224475, 1.766456", \
                        "0.02396134, 0.02825202, 0.03254072, 0.0438413, 0.05512898, 0.0848153, 0.1145035, 0.1926738, 0.2708477, 0.4766842, 0.6825188, 1.224508, 1.766489", \
                        "0.02630577, 0.02987305, 0.03360993, 0.04402389, 0.05512507, 0.0849069, 0.114607, 0.1927632, 0.2709365, 0.4767688, 0.6826013, 1.224587, 1.766567", \
                        "0.03327791, 0.03606091, 0.03908169, 0.04790522, 0.05754803, 0.08523663, 0.1146329, 0.1928665, 0.2710368, 0.4768643, 0.6827015, 1.224679, 1.766659", \
                        "0.0404523, 0.04377303, 0.04663124, 0.05411682, 0.06260981, 0.08795264, 0.1152783, 0.1928779, 0.2710875, 0.4769541, 0.6828038, 1.224775, 1.766747", \
                        "0.0543447, 0.05841528, 0.06222125, 0.07121754, 0.07912784, 0.09993944, 0.1237333, 0.1945215, 0.2711402, 0.4771018, 0.6830344, 1.225019, 1.766967", \
                        "0.06655719, 0.07139797, 0.07587387, 0.08631089, 0.095511, 0.1163287, 0.1372302, 0.2015547, 0.2735776, 0.4771085, 0.6830772, 1.225259, 1.767218", \
                        "0.09037999, 0.09692782, 0.1028725, 0.1165729, 0.1283744, 0.1544722, 0.176393, 0.2304919, 0.2929845, 0.480179, 0.6831324, 1.225504, 1.767748", \
                        "0.110391, 0.1184179, 0.1257421, 0.142503, 0.1567635, 0.1878611, 0.2132885, 0.2687642, 0.3237003, 0.4952218, 0.6867542, 1.225508, 1.767851", \
                        "0.1490194, 0.1597795, 0.1696311, 0.1924048, 0.2118295, 0.2535115, 0.2869525, 0.3567051, 0.4139359, 0.5582201, 0.7266602, 1.228804, 1.768052", \
                        "0.182288, 0.1949954, 0.2067893, 0.2342736, 0.2580187, 0.3089804, 0.3499851, 0.4335858, 0.5000287, 0.6434925, 0.7928582, 1.256405, 1.771464" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=1 rise; largest receiver capacitance there: rise A=1, fall A=1 */
                cell_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.02626942, 0.02856168, 0.03082804, 0.03672283, 0.04256107, 0.05782439, 0.07302579, 0.1129658, 0.1528662, 0.257883, 0.3628807, 0.639332, 0.9157727", \
                        "0.03031879, 0.03265033, 0.03495122, 0.04091836, 0.04677732, 0.06213398, 0.07738589, 0.1173888, 0.157317, 0.2623641, 0.3673742, 0.6438389, 0.9202839", \
                        "0.03837701, 0.04100591, 0.04353328, 0.0497152, 0.05567473, 0.07113962, 0.08645027, 0.1264937, 0.1664802, 0.2715944, 0.3766327, 0.6531261, 0.9295831", \
                        "0.04526202, 0.04837284, 0.05131673, 0.05851521, 0.06518807, 0.08128476, 0.09656869, 0.1367652, 0.176798, 0.2819901, 0.3870667, 0.6635983, 0.9400697", \
                        "0.05053818, 0.05417555, 0.05758241, 0.06576933, 0.07319534, 0.09079547, 0.1068643, 0.1470501, 0.1871206, 0.2923314, 0.3974488, 0.674025, 0.9505151", \
                        "0.05878839, 0.06356495, 0.06800665, 0.07852589, 0.0878368, 0.1089903, 0.1274749, 0.1705563, 0.2108486, 0.3162331, 0.4212994, 0.6979943, 0.9745384", \
                        "0.06373165, 0.06951814, 0.07488493, 0.08753735, 0.09865765, 0.1235056, 0.1446052, 0.1919926, 0.2343518, 0.3400993, 0.4453071, 0.7219028, 0.998504", \
                        "0.06832586, 0.07612174, 0.08333466, 0.1002588, 0.1150315, 0.147666, 0.1747908, 0.2330834, 0.281922, 0.3946476, 0.500338, 0.7772504, 1.05364", \
                        "0.06752983, 0.07705106, 0.08584764, 0.106442, 0.1243745, 0.1637997, 0.1963721, 0.2652878, 0.3213018, 0.4452575, 0.554874, 0.8325163, 1.109136", \
                        "0.05540688, 0.06823133, 0.08006237, 0.1077284, 0.1317733, 0.1844493, 0.227734, 0.3184007, 0.3904793, 0.5420861, 0.6682239, 0.9588891, 1.236471", \
                        "0.03586897, 0.05136358, 0.06566844, 0.0991275, 0.1282193, 0.191972, 0.244297, 0.3536224, 0.4404424, 0.6188538, 0.7627037, 1.079828, 1.362812" \
                    );
                }
                cell_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.03773551, 0.04092322, 0.04407829, 0.05228242, 0.06039482, 0.08154626, 0.1025587, 0.157653, 0.2126222, 0.3571896, 0.5016745, 0.8820172, 1.262311", \
                        "0.04304083, 0.04621759, 0.04940959, 0.05769267, 0.06587068, 0.08714001, 0.1082248, 0.1634195, 0.2184368, 0.3630604, 0.5075686, 0.8879374, 1.26824", \
                        "0.0563877, 0.0595896, 0.06276326, 0.07103616, 0.07921956, 0.1004602, 0.121623, 0.1769601, 0.2320578, 0.3767886, 0.5213449, 0.9017672, 1.282091", \
                        "0.07242336, 0.07561073, 0.07873908, 0.08694236, 0.09508765, 0.1162884, 0.1374281, 0.1927366, 0.2478699, 0.3926783, 0.537277, 0.9177517, 1.298099", \
                        "0.08677819, 0.09065081, 0.09431729, 0.1031155, 0.1111035, 0.1323205, 0.1535869, 0.2087405, 0.2638364, 0.4086117, 0.5532399, 0.9337514, 1.314112", \
                        "0.1146771, 0.1197736, 0.1245697, 0.1360976, 0.1462921, 0.1696937, 0.1906947, 0.2458706, 0.3009352, 0.4456284, 0.5901103, 0.9706728, 1.351078", \
                        "0.138283, 0.1444207, 0.150199, 0.1640687, 0.1764572, 0.2042745, 0.2279391, 0.2832588, 0.338238, 0.4828827, 0.6273401, 1.007652, 1.388067", \
                        "0.1839564, 0.1921091, 0.1997942, 0.2182188, 0.2346647, 0.2715264, 0.3026107, 0.3690891, 0.4247202, 0.5690547, 0.7134418, 1.093483, 1.473427", \
                        "0.2228002, 0.2326032, 0.2418236, 0.2640406, 0.2837084, 0.3284301, 0.3659206, 0.4457052, 0.510119, 0.6555824, 0.7997848, 1.179664, 1.559514", \
                        "0.2993545, 0.3121175, 0.3241633, 0.3533166, 0.3795444, 0.4385631, 0.4884772, 0.594387, 0.679312, 0.8544065, 0.9995674, 1.378852, 1.758498", \
                        "0.366459, 0.381449, 0.3956547, 0.430215, 0.4614406, 0.5321764, 0.5922465, 0.720196, 0.8227111, 1.032896, 1.198467, 1.578523, 1.957784" \
                    );
                }
                fall_transition ("del_11x13_nand2_1") {
                    values ( \
                        "0.01726292, 0.02019168, 0.02311348, 0.03081432, 0.03851104, 0.05876834, 0.07902063, 0.1323386, 0.1856531, 0.32603, 0.466405, 0.8360264, 1.205641", \
                        "0.01728596, 0.02020217, 0.02312312, 0.03082521, 0.03854186, 0.05880671, 0.07905758, 0.1323709, 0.1856821, 0.3260596, 0.466433, 0.836054, 1.205669", \
                        "0.01974335, 0.02226201, 0.02487038, 0.03195031, 0.03922566, 0.05889054, 0.07907499, 0.1324643, 0.1857497, 0.3261253, 0.4664998, 0.836121, 1.205734", \
                        "0.02421724, 0.02680018, 0.0293564, 0.03589223, 0.04244164, 0.06086326, 0.08022314, 0.1325825, 0.185889, 0.3262288, 0.4665796, 0.8362019, 1.205813", \
                        "0.02868895, 0.03137319, 0.03399109, 0.04070273, 0.04727426, 0.0643753, 0.08259782, 0.1334787, 0.1859631, 0.3263435, 0.4666886, 0.8362732, 1.205889", \
                        "0.03856133, 0.04159438, 0.04450563, 0.05175197, 0.05859967, 0.07585107, 0.09258831, 0.1393014, 0.1890625, 0.3264863, 0.4669627, 0.836481, 1.206074", \
                        "0.04765313, 0.0510781, 0.05431289, 0.06228467, 0.06963691, 0.08760134, 0.1046553, 0.1487839, 0.1958069, 0.328589, 0.4670732, 0.8367669, 1.206288", \
                        "0.06661487, 0.07082205, 0.07478246, 0.08435698, 0.09306587, 0.113441, 0.13184, 0.1767216, 0.2202975, 0.3419762, 0.4735966, 0.8368464, 1.206907", \
                        "0.08380656, 0.08866802, 0.09325475, 0.1042717, 0.1141999, 0.1371138, 0.1573402, 0.2047619, 0.249105, 0.3638493, 0.4880954, 0.8404751, 1.206794", \
                        "0.1196948, 0.1256852, 0.1313864, 0.1451635, 0.157552, 0.1857788, 0.2101457, 0.2648382, 0.3132586, 0.4298898, 0.542587, 0.8674682, 1.21799", \
                        "0.1521258, 0.1590119, 0.1656201, 0.1816011, 0.196089, 0.2290452, 0.2572342, 0.3192566, 0.3724516, 0.4957696, 0.6102688, 0.9140868, 1.247124" \
                    );
                }
                receiver_capacitance1_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.001919911, 0.001923206, 0.001925966, 0.001931442, 0.001935239, 0.001941238, 0.001944525, 0.00194871, 0.001950612, 0.00195273, 0.001953598, 0.00195981, 0.00195486", \
                        "0.001949121, 0.001946592, 0.001948379, 0.001952272, 0.001955242, 0.001960431, 0.001963553, 0.001967834, 0.001969898, 0.001972285, 0.001973292, 0.00197436, 0.001974784", \
                        "0.001972132, 0.001972598, 0.001973013, 0.001973827, 0.001974375, 0.001971774, 0.001973837, 0.001977081, 0.001978834, 0.001981027, 0.001982007, 0.001983085, 0.001983522", \
                        "0.001982128, 0.001982332, 0.001982504, 0.001982854, 0.001983083, 0.001980896, 0.001981359, 0.001981349, 0.001981986, 0.00198383, 0.001984709, 0.001985715, 0.001986136", \
                        "0.001987392, 0.001987458, 0.001987522, 0.001987653, 0.001985439, 0.001985778, 0.001989711, 0.001988392, 0.001985403, 0.001985169, 0.001985942, 0.001986864, 0.001989536", \
                        "0.001993901, 0.001993783, 0.001993686, 0.001993506, 0.001991861, 0.00199171, 0.001991594, 0.001991268, 0.001990828, 0.001989195, 0.001987335, 0.001988066, 0.001988404", \
                        "0.001997506, 0.001997302, 0.001997123, 0.001996753, 0.001996479, 0.001994901, 0.001994615, 0.001994071, 0.001995857, 0.001992294, 0.001990793, 0.001988657, 0.001988938", \
                        "0.002002224, 0.002001898, 0.002001726, 0.002001, 0.002000541, 0.001998949, 0.001998435, 0.001997571, 0.001996988, 0.001995829, 0.0019948, 0.001992045, 0.001989575", \
                        "0.002005218, 0.002004867, 0.002004545, 0.002003818, 0.002002509, 0.002001451, 0.002000705, 0.001999556, 0.001998874, 0.001997684, 0.001996779, 0.001994651, 0.001992558", \
                        "0.00200907, 0.002008713, 0.002008384, 0.002007616, 0.002006967, 0.002005089, 0.002004189, 0.002002632, 0.002003294, 0.002000151, 0.002000381, 0.001997531, 0.001996127", \
                        "0.00201117, 0.002010836, 0.002010523, 0.002009784, 0.002009144, 0.002008374, 0.002006293, 0.002004583, 0.002003482, 0.00200177, 0.002000748, 0.001999072, 0.002001209" \
                    );
                }
                receiver_capacitance1_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.002081405, 0.002097872, 0.002111078, 0.002135549, 0.002151073, 0.002173024, 0.002183677, 0.002195814, 0.002200805, 0.002205978, 0.002207984, 0.002215736, 0.002210781", \
                        "0.002134287, 0.002142747, 0.002151476, 0.002168485, 0.002176871, 0.002195601, 0.002205216, 0.002216579, 0.002221367, 0.002226391, 0.002228353, 0.002230339, 0.002231099", \
                        "0.002193506, 0.002198478, 0.002202873, 0.002212245, 0.0022192, 0.002230538, 0.00224155, 0.002242548, 0.002246778, 0.002251405, 0.002253264, 0.002255177, 0.002255916", \
                        "0.002236342, 0.002239289, 0.002241894, 0.00224755, 0.002251948, 0.002259751, 0.002261299, 0.002267276, 0.002270415, 0.002274631, 0.002276384, 0.002278224, 0.002278945", \
                        "0.00226741, 0.002269595, 0.002272259, 0.002275514, 0.002278635, 0.002284903, 0.00228863, 0.002293205, 0.002292481, 0.002295004, 0.002296665, 0.002298441, 0.002302032", \
                        "0.002317105, 0.002318783, 0.002320196, 0.002323068, 0.00232517, 0.002328876, 0.002331259, 0.002332871, 0.002334127, 0.002335322, 0.002332961, 0.002334567, 0.002335227", \
                        "0.00235054, 0.002351785, 0.002353275, 0.002355005, 0.002356576, 0.002359259, 0.002360914, 0.002361243, 0.002364885, 0.002362788, 0.002359873, 0.002359953, 0.002360547", \
                        "0.002414667, 0.002410642, 0.002407545, 0.002401729, 0.002397887, 0.002392431, 0.002390136, 0.002387951, 0.002386013, 0.002385151, 0.002384236, 0.002384124, 0.002384159", \
                        "0.002450555, 0.002445991, 0.002442139, 0.0024337, 0.002427169, 0.002415836, 0.002409205, 0.002400461, 0.002395632, 0.002390878, 0.002389273, 0.002386593, 0.002383559", \
                        "0.002489687, 0.002481465, 0.002475267, 0.002464565, 0.002457165, 0.002445276, 0.002437047, 0.002422884, 0.002415837, 0.002403784, 0.002400446, 0.002393584, 0.00239096", \
                        "0.00252241, 0.002509982, 0.002500654, 0.002484367, 0.002474341, 0.002459585, 0.002451161, 0.002437175, 0.002427915, 0.002413666, 0.002406959, 0.002399021, 0.002399267" \
                    );
                }
                receiver_capacitance2_fall ("del_11x13_nand2_1") {
                    values ( \
                        "0.002126405, 0.002125956, 0.002125708, 0.002125556, 0.002125712, 0.002126385, 0.002126962, 0.002127938, 0.002128464, 0.00212911, 0.002129393, 0.002129851, 0.002129822", \
                        "0.002168604, 0.002164045, 0.002160006, 0.002152201, 0.002146998, 0.002139059, 0.002134852, 0.002129653, 0.002127348, 0.002124832, 0.002123815, 0.002122763, 0.002122354", \
                        "0.002274286, 0.00225933, 0.002247008, 0.002223003, 0.00220657, 0.00218109, 0.002166759, 0.002148376, 0.002139954, 0.002130508, 0.002126609, 0.002122514, 0.0021209", \
                        "0.002389217, 0.002364942, 0.002344839, 0.002304527, 0.002276138, 0.002230875, 0.002205484, 0.00217278, 0.002157551, 0.002140347, 0.002133219, 0.002125714, 0.002122757", \
                        "0.0025003, 0.002456454, 0.002428854, 0.002378822, 0.002342254, 0.002279876, 0.002243722, 0.002197235, 0.002175454, 0.002150812, 0.002140489, 0.002129603, 0.002125337", \
                        "0.002726107, 0.002695015, 0.002655181, 0.002539444, 0.002463781, 0.002382511, 0.002329427, 0.002253236, 0.002216775, 0.002175133, 0.002157806, 0.00213921, 0.002131854", \
                        "0.002765225, 0.002759622, 0.002749879, 0.002699487, 0.002620887, 0.002459676, 0.002402162, 0.002307416, 0.002257501, 0.002199428, 0.002175019, 0.002149078, 0.002138691", \
                        "0.002775292, 0.002775257, 0.002775073, 0.002772783, 0.002764314, 0.00268524, 0.00255795, 0.00241352, 0.002346654, 0.002254598, 0.002214537, 0.002171666, 0.002154639", \
                        "0.002777576, 0.002777761, 0.002777906, 0.002778077, 0.002777609, 0.002763905, 0.002710698, 0.002496454, 0.002419076, 0.002307917, 0.002253419, 0.00219409, 0.002170346", \
                        "0.002779749, 0.002780029, 0.002780282, 0.00278084, 0.00278127, 0.002781799, 0.002779874, 0.002720484, 0.002580996, 0.002414685, 0.00233912, 0.002245021, 0.002206293", \
                        "0.002780912, 0.002781193, 0.002781456, 0.002782064, 0.002782572, 0.002783543, 0.002784084, 0.002776624, 0.002725399, 0.002492086, 0.002413192, 0.002294417, 0.002241726" \
                    );
                }
                receiver_capacitance2_rise ("del_11x13_nand2_1") {
                    values ( \
                        "0.002199197, 0.002190172, 0.002182464, 0.00216742, 0.002157573, 0.002143538, 0.002136791, 0.002129261, 0.002126237, 0.002123183, 0.002122013, 0.00212101, 0.002120397", \
                        "0.002304699, 0.002290296, 0.00227873, 0.002257025, 0.002242751, 0.002222276, 0.002212074, 0.002200263, 0.002195364, 0.002190277, 0.002188309, 0.002186323, 0.002185566", \
                        "0.002446491, 0.002409982, 0.002382589, 0.002334394, 0.00230464, 0.002262055, 0.002240534, 0.002214405, 0.002203377, 0.002191565, 0.002186865, 0.002182042, 0.002180174", \
                        "0.002573079, 0.002545942, 0.002514275, 0.002429147, 0.002370448, 0.002298743, 0.002263268, 0.002221032, 0.002202796, 0.002183154, 0.002175272, 0.002167143, 0.002163986", \
                        "0.002574425, 0.002567054, 0.00255679, 0.002514384, 0.002457088, 0.002337551, 0.002287025, 0.002228439, 0.002202926, 0.002175257, 0.002164208, 0.002152775, 0.002148102", \
                        "0.002531344, 0.002529533, 0.002527855, 0.002522603, 0.002513031, 0.002452571, 0.002366129, 0.002250508, 0.002208979, 0.002163537, 0.002146919, 0.002127973, 0.002120574", \
                        "0.002499056, 0.002497767, 0.002496662, 0.002494299, 0.002492023, 0.002477425, 0.002437681, 0.002291255, 0.002225831, 0.002163256, 0.002140414, 0.002112996, 0.002102692", \
                        "0.002436041, 0.002440035, 0.002443101, 0.002448844, 0.002452616, 0.00245772, 0.002457687, 0.002416431, 0.002326715, 0.002199778, 0.002158783, 0.002114146, 0.002095293", \
                        "0.002400648, 0.002405186, 0.002409012, 0.00241739, 0.002423863, 0.002435063, 0.002441482, 0.002442847, 0.002410145, 0.002257557, 0.002194439, 0.002135922, 0.002113967", \
                        "0.002361996, 0.002370196, 0.002376375, 0.002387333, 0.002394387, 0.002406177, 0.002414319, 0.002428209, 0.002434435, 0.002393627, 0.002296167, 0.002181501, 0.002144652", \
                        "0.002329505, 0.002341915, 0.002351226, 0.002367474, 0.002377463, 0.002392135, 0.002400488, 0.002414314, 0.002423366, 0.002427562, 0.002386683, 0.002229815, 0.002176385" \
                    );
                }
                related_pin : "B";
                rise_transition ("del_11x13_nand2_1") {
                    values ( \
                        "0.03166721, 0.03597681, 0.04027916, 0.05159961, 0.06291113, 0.09268301, 0.1224357, 0.2007326, 0.2789923, 0.4849788, 0.6909106, 1.233055, 1.775131", \
                        "0.03167834, 0.03602213, 0.04031691, 0.0516477, 0.06295373, 0.0927175, 0.1224748, 0.2007688, 0.2790266, 0.4850138, 0.6909443, 1.233089, 1.775165", \
                        "0.03225231, 0.03629804, 0.0404182, 0.05163427, 0.06295514, 0.09284191, 0.1225593, 0.2008648, 0.2791094, 0.4850954, 0.6910264, 1.233169, 1.775244", \
                        "0.03668363, 0.04019504, 0.04382515, 0.05373935, 0.06410423, 0.09285238, 0.1226137, 0.2009552, 0.2792316, 0.4851961, 0.6911203, 1.233265, 1.775335", \
                        "0.04329318, 0.0463427, 0.04952756, 0.05840982, 0.06798326, 0.09467781, 0.1228001, 0.2009676, 0.2792903, 0.4852862, 0.691231, 1.233357, 1.775423", \
                        "0.05752205, 0.06141607, 0.06511597, 0.07394587, 0.08188676, 0.1046882, 0.1297361, 0.2020384, 0.2793186, 0.4853983, 0.6914884, 1.233577, 1.775649", \
                        "0.07011099, 0.07469388, 0.07896203, 0.08909199, 0.09816505, 0.1193027, 0.1417042, 0.2082643, 0.2811521, 0.485397, 0.6915216, 1.233822, 1.775854", \
                        "0.09512334, 0.1011816, 0.1067835, 0.1198747, 0.1313227, 0.1571442, 0.1790747, 0.2350194, 0.2989689, 0.4879917, 0.691592, 1.234094, 1.776367", \
                        "0.1164346, 0.1238227, 0.1305836, 0.1464913, 0.160329, 0.1906837, 0.2159625, 0.2716492, 0.3283097, 0.5021177, 0.6948602, 1.234095, 1.776458", \
                        "0.1570725, 0.1671333, 0.1764082, 0.1980044, 0.216592, 0.2571629, 0.2900303, 0.3593843, 0.4164766, 0.563115, 0.7331759, 1.237236, 1.776645", \
                        "0.1909641, 0.20323, 0.2145043, 0.2410243, 0.263852, 0.3137013, 0.3536875, 0.4365008, 0.5028429, 0.6467245, 0.7981219, 1.263938, 1.779867" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
