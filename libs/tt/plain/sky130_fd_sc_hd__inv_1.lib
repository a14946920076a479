/* sky130_fd_sc_hd__inv_1_plain_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__inv_1_plain_tt") {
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
    lu_table_template ("del_14x17_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.000917585, 0.001126377, 0.00133517, 0.00189271, 0.00245025, 0.00300779, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (11 and 53 of 288), 11 x 13 (0 and 6 of 960), 14 x 17 (0 and 0 of 1664) */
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
            capacitance : 0.002056506;
            fall_capacitance : 0.002056346;
            rise_capacitance : 0.002056506;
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
                cell_fall ("del_14x17_inv_1") {
                    values ( \
                        "0.01026125, 0.01182904, 0.01258524, 0.01332743, 0.01526075, 0.01714686, 0.01898915, 0.02083215, 0.0257034, 0.03053705, 0.040158, 0.06575244, 0.0913087, 0.1595131, 0.2277022, 0.4097737, 0.5918405", \
                        "0.0138653, 0.01602236, 0.01697218, 0.01785849, 0.01994721, 0.02184866, 0.02372574, 0.02558456, 0.03048921, 0.03534517, 0.0449587, 0.07060047, 0.0961765, 0.1644011, 0.2325984, 0.4146781, 0.5967479", \
                        "0.01633007, 0.0191668, 0.02042022, 0.0215897, 0.02439993, 0.02687495, 0.02910818, 0.03115921, 0.03610051, 0.04096554, 0.05062582, 0.07621103, 0.101801, 0.1700415, 0.2382462, 0.4203327, 0.6024056", \
                        "0.01801849, 0.02141988, 0.02292277, 0.02432704, 0.02770407, 0.03067819, 0.03336325, 0.0358258, 0.04162959, 0.04665173, 0.0563089, 0.08193892, 0.1074394, 0.1756902, 0.2438992, 0.4259906, 0.6080649", \
                        "0.02036119, 0.0248467, 0.02682891, 0.02868063, 0.03313348, 0.037059, 0.04060072, 0.04385124, 0.0514942, 0.05809951, 0.06937914, 0.09513693, 0.1204851, 0.1887368, 0.2569486, 0.4390421, 0.6211176", \
                        "0.02147053, 0.02687035, 0.02925598, 0.03148226, 0.0368369, 0.04155668, 0.04581561, 0.04972071, 0.05890416, 0.06683, 0.08032701, 0.1084333, 0.1339325, 0.2018266, 0.2700173, 0.4521059, 0.6341795", \
                        "0.02156898, 0.02872679, 0.03188632, 0.03483567, 0.04192504, 0.04816696, 0.05379897, 0.05895934, 0.07109035, 0.08154357, 0.09931696, 0.135951, 0.1646369, 0.2322762, 0.3002619, 0.4822694, 0.66432", \
                        "0.01974242, 0.02836944, 0.03217726, 0.03573028, 0.04427424, 0.05179425, 0.05857718, 0.06478867, 0.07939123, 0.09196648, 0.1133159, 0.1572138, 0.1914614, 0.2634261, 0.3313152, 0.5125172, 0.6945048", \
                        "0.01181443, 0.02321099, 0.02824225, 0.03294216, 0.04424388, 0.05420301, 0.0631811, 0.07140727, 0.09073887, 0.107377, 0.1355995, 0.1934408, 0.2383844, 0.3299757, 0.4024477, 0.5828648, 0.7642905", \
                        "0.001060016, 0.01471136, 0.02074769, 0.02638658, 0.03995847, 0.05192493, 0.06272869, 0.07263002, 0.09589724, 0.1159407, 0.1499199, 0.2194859, 0.2734146, 0.3834401, 0.4685485, 0.6538589, 0.8347966", \
                        "-0.01330059, 0.002562316, 0.009584446, 0.01614716, 0.03196406, 0.04593265, 0.0585428, 0.07010705, 0.09732176, 0.1207743, 0.1605472, 0.2419407, 0.3049751, 0.4332603, 0.5327156, 0.7360628, 0.9166553", \
                        "-0.02900117, -0.01122372, -0.003345512, 0.004032333, 0.02181883, 0.03753766, 0.05175702, 0.06479534, 0.09550512, 0.121988, 0.1669558, 0.2589534, 0.3301689, 0.4748848, 0.5863643, 0.8149001, 0.9987543", \
                        "-0.04562949, -0.02615582, -0.01750321, -0.009403521, 0.01016173, 0.02745661, 0.04311176, 0.05749443, 0.09137868, 0.1206204, 0.1702934, 0.2720331, 0.3507274, 0.5101541, 0.633468, 0.8849992, 1.081061", \
                        "-0.06294251, -0.04193652, -0.03258329, -0.0238225, -0.002645837, 0.01609623, 0.03307499, 0.04868937, 0.08547994, 0.1172697, 0.1713044, 0.2820572, 0.367729, 0.541162, 0.675274, 0.9482697, 1.160393" \
                    );
                }
                cell_rise ("del_14x17_inv_1") {
                    values ( \
                        "0.01721919, 0.02078755, 0.02253053, 0.02424927, 0.02874525, 0.03314582, 0.03747818, 0.04176281, 0.05305762, 0.0642296, 0.08639857, 0.1452005, 0.2038298, 0.3601971, 0.5164874, 0.9337542, 1.350993", \
                        "0.02294731, 0.02630954, 0.02797728, 0.0296358, 0.03403056, 0.03838048, 0.04266778, 0.04695589, 0.05830901, 0.06955278, 0.09184801, 0.1508526, 0.209586, 0.3660743, 0.5224155, 0.939736, 1.356996", \
                        "0.02958463, 0.03322455, 0.03483514, 0.03644489, 0.04073991, 0.04501854, 0.04928486, 0.05353567, 0.06476961, 0.07601197, 0.09833835, 0.1574553, 0.2162687, 0.3728657, 0.5292576, 0.9466344, 1.363917", \
                        "0.03493565, 0.03946351, 0.04146452, 0.04333639, 0.0476781, 0.05190108, 0.05612162, 0.060338, 0.07156646, 0.08274863, 0.1049756, 0.1641352, 0.2229936, 0.3796751, 0.5361094, 0.9535361, 1.37084", \
                        "0.04531715, 0.05129762, 0.05392588, 0.05637774, 0.06226984, 0.06746982, 0.0721781, 0.07641166, 0.08750978, 0.09851681, 0.1207112, 0.1797501, 0.238629, 0.3954242, 0.5519315, 0.9694562, 1.386804", \
                        "0.05406544, 0.06130779, 0.06448602, 0.06744382, 0.07453732, 0.08077048, 0.08639569, 0.0915626, 0.1037125, 0.114635, 0.1368799, 0.1956748, 0.2544807, 0.4112439, 0.5677954, 0.9853927, 1.402777", \
                        "0.07094933, 0.08061803, 0.08486268, 0.08881428, 0.0982721, 0.1065633, 0.1140201, 0.1208413, 0.1368462, 0.1505423, 0.1741218, 0.2327745, 0.2914814, 0.4480487, 0.6044969, 1.022183, 1.43963", \
                        "0.08536411, 0.09698304, 0.1021055, 0.1068837, 0.1183273, 0.1283673, 0.1373876, 0.145631, 0.1649384, 0.1815321, 0.2096006, 0.2702194, 0.3287749, 0.4852137, 0.6415783, 1.059054, 1.476528", \
                        "0.1142324, 0.1292619, 0.1359458, 0.1422049, 0.1573022, 0.170622, 0.1826237, 0.1936008, 0.2193312, 0.241252, 0.2785362, 0.3548496, 0.4153108, 0.5713241, 0.727531, 1.144607, 1.56172", \
                        "0.1400588, 0.1576349, 0.1654976, 0.1728938, 0.1908149, 0.2067205, 0.2211191, 0.2343279, 0.265368, 0.2920502, 0.3369548, 0.4287362, 0.4998978, 0.657864, 0.8138256, 1.230713, 1.647559", \
                        "0.1678344, 0.1877675, 0.1967272, 0.2051734, 0.2257375, 0.2440816, 0.2607631, 0.2761255, 0.3123683, 0.3434649, 0.3963627, 0.5040347, 0.5870948, 0.7579375, 0.9136246, 1.33011, 1.74691", \
                        "0.1942787, 0.2161884, 0.2260737, 0.2354034, 0.258179, 0.2785785, 0.2971942, 0.3143878, 0.3551255, 0.3901666, 0.4500537, 0.5721035, 0.666013, 0.8569375, 1.013626, 1.429738, 1.846368", \
                        "0.2198188, 0.24345, 0.2541283, 0.2642285, 0.2889295, 0.3111257, 0.3314196, 0.3502288, 0.3948916, 0.4337243, 0.4996431, 0.6348192, 0.7388406, 0.9494659, 1.113767, 1.529543, 1.945905", \
                        "0.2447047, 0.2698647, 0.2812491, 0.2920301, 0.318459, 0.3422364, 0.3640376, 0.3842638, 0.4324722, 0.4745133, 0.5461236, 0.693429, 0.8068556, 1.036086, 1.213301, 1.629396, 2.045566" \
                    );
                }
                fall_transition ("del_14x17_inv_1") {
                    values ( \
                        "0.004491316, 0.006235817, 0.00711834, 0.008001183, 0.01035809, 0.01271608, 0.01508116, 0.017439, 0.02372742, 0.03001544, 0.04258987, 0.07617731, 0.1097642, 0.1994523, 0.2891403, 0.5286378, 0.7681364", \
                        "0.006876796, 0.008259543, 0.008857956, 0.009502774, 0.01136426, 0.01337519, 0.0154796, 0.01765776, 0.02372416, 0.03002053, 0.04262486, 0.07620876, 0.1097887, 0.1994771, 0.2891621, 0.5286598, 0.7681581", \
                        "0.009302054, 0.01111954, 0.01193634, 0.0127053, 0.01459293, 0.01620557, 0.01792016, 0.01975644, 0.02503628, 0.03068692, 0.04267145, 0.07625261, 0.1098177, 0.1995089, 0.2891916, 0.5286858, 0.7681841", \
                        "0.0115206, 0.01364285, 0.01458854, 0.01547642, 0.01764883, 0.0196057, 0.02141272, 0.02302536, 0.02761639, 0.03269865, 0.04375104, 0.07622918, 0.1098484, 0.1995417, 0.2892267, 0.5287161, 0.7682115", \
                        "0.01606871, 0.01881837, 0.02002804, 0.02116266, 0.02389738, 0.02633903, 0.0285696, 0.03065087, 0.03563943, 0.04002897, 0.04921495, 0.0780761, 0.1101144, 0.1996172, 0.2893055, 0.5287742, 0.7682775", \
                        "0.02010148, 0.02340306, 0.02484781, 0.02619559, 0.02943139, 0.03229826, 0.03490276, 0.03731548, 0.04308681, 0.04818532, 0.05709757, 0.08279098, 0.1123834, 0.1997518, 0.2893704, 0.5288674, 0.76834", \
                        "0.02828229, 0.03266354, 0.03456926, 0.03634213, 0.0405758, 0.04429037, 0.04763927, 0.05071618, 0.05803025, 0.06442396, 0.07551828, 0.09954888, 0.1245287, 0.2031986, 0.2898119, 0.5290355, 0.7685153", \
                        "0.03556092, 0.0408477, 0.0431419, 0.04527903, 0.05035168, 0.05480344, 0.05879685, 0.0624716, 0.07110302, 0.07862216, 0.09159648, 0.1191792, 0.1420865, 0.2125897, 0.2933455, 0.5293223, 0.7687603", \
                        "0.05054935, 0.05752277, 0.06056683, 0.06338424, 0.07009627, 0.07594458, 0.08120588, 0.08602096, 0.09728659, 0.107022, 0.1236502, 0.1585031, 0.1864775, 0.249099, 0.3181223, 0.5340217, 0.7693193", \
                        "0.06410466, 0.07246015, 0.07609846, 0.0794883, 0.08755705, 0.09460162, 0.100909, 0.1066844, 0.1202037, 0.1318091, 0.1515833, 0.1926327, 0.2252782, 0.2945361, 0.3561128, 0.5524117, 0.7743778", \
                        "0.07866997, 0.08836004, 0.0926173, 0.09656877, 0.1059916, 0.1142109, 0.1216003, 0.1283637, 0.1441312, 0.157671, 0.1806786, 0.2281445, 0.2655498, 0.3442902, 0.4078974, 0.5852622, 0.7928461", \
                        "0.0924789, 0.1033389, 0.1081294, 0.1125674, 0.1232035, 0.1325026, 0.1408248, 0.1484673, 0.1662835, 0.1815851, 0.2074459, 0.2607342, 0.3025258, 0.3898718, 0.4602609, 0.6269578, 0.821152", \
                        "0.1057492, 0.1176632, 0.1229165, 0.1278101, 0.1395097, 0.1497933, 0.1590117, 0.1674348, 0.1871232, 0.2040231, 0.2326117, 0.2912163, 0.3370669, 0.4326811, 0.5088348, 0.6756187, 0.8569313", \
                        "0.118654, 0.1314718, 0.1371502, 0.1424329, 0.155152, 0.1663307, 0.1763598, 0.1855079, 0.2069605, 0.2253404, 0.2564476, 0.3200798, 0.3697719, 0.4728809, 0.5547428, 0.7278493, 0.8987898" \
                    );
                }
                receiver_capacitance1_fall ("del_14x17_inv_1") {
                    values ( \
                        "0.001529307, 0.00153585, 0.001540533, 0.001544816, 0.001557564, 0.001562424, 0.001568771, 0.00157399, 0.001584147, 0.00159089, 0.001599199, 0.001608883, 0.001612903, 0.001617144, 0.001618791, 0.001620471, 0.001621108", \
                        "0.00158241, 0.001586296, 0.001587858, 0.001589258, 0.001592331, 0.001594735, 0.001593621, 0.001596065, 0.001601315, 0.001605242, 0.001610668, 0.001617955, 0.001621321, 0.001625111, 0.00162665, 0.00162826, 0.001628881", \
                        "0.001603294, 0.001605501, 0.001606414, 0.001607233, 0.001609021, 0.001610375, 0.001611422, 0.001612264, 0.001610399, 0.001612761, 0.001616288, 0.001621633, 0.001624373, 0.001627681, 0.001629095, 0.001630616, 0.001631215", \
                        "0.001613898, 0.001615272, 0.001615856, 0.001616382, 0.001617564, 0.001618981, 0.001619194, 0.001619762, 0.001620759, 0.00162129, 0.001619758, 0.001623782, 0.001626028, 0.001628919, 0.001630215, 0.001631651, 0.001632228", \
                        "0.001626389, 0.001626761, 0.001626941, 0.001627126, 0.001627698, 0.001627998, 0.001628322, 0.001628589, 0.001629061, 0.0016264, 0.001626945, 0.001627192, 0.001628277, 0.001631935, 0.001631472, 0.001632726, 0.001633254", \
                        "0.001632777, 0.00163273, 0.001632734, 0.001632751, 0.001632828, 0.001632933, 0.001633052, 0.001633156, 0.001633341, 0.00163121, 0.001634727, 0.001631387, 0.001630869, 0.001631279, 0.001632146, 0.001633238, 0.001633719", \
                        "0.001640241, 0.001639818, 0.001639649, 0.001639507, 0.001639206, 0.00163899, 0.001638827, 0.001638704, 0.001638484, 0.001636877, 0.001636705, 0.00163628, 0.001635812, 0.001634245, 0.001633074, 0.001633859, 0.001634244", \
                        "0.001644037, 0.00164349, 0.001643326, 0.001643061, 0.001642615, 0.001642266, 0.001641985, 0.001641754, 0.001641297, 0.001640981, 0.001639505, 0.001638847, 0.001638326, 0.001637001, 0.001635612, 0.001634231, 0.001634534", \
                        "0.001648909, 0.001648272, 0.001647999, 0.001647744, 0.001647147, 0.001646654, 0.00164623, 0.001645863, 0.001645092, 0.001643749, 0.001643024, 0.001642007, 0.001641381, 0.001640184, 0.001639164, 0.001636573, 0.001634956", \
                        "0.001651589, 0.001650964, 0.001650685, 0.001650425, 0.001650199, 0.001649284, 0.001648829, 0.001648428, 0.001647553, 0.001646879, 0.001645336, 0.001643908, 0.001643084, 0.001641851, 0.001640957, 0.001638909, 0.001636959", \
                        "0.00165344, 0.001652859, 0.001652596, 0.001652348, 0.001651753, 0.001651235, 0.001650776, 0.001650367, 0.001649457, 0.00164818, 0.001647168, 0.001645545, 0.001644598, 0.001643145, 0.001642238, 0.001640485, 0.001638934", \
                        "0.001654643, 0.001654108, 0.001653864, 0.001653632, 0.001653069, 0.001652571, 0.001652126, 0.001651724, 0.001650816, 0.001649548, 0.001648497, 0.001646759, 0.001645729, 0.001644168, 0.001643226, 0.001641533, 0.001642888", \
                        "0.001655491, 0.001654999, 0.001654772, 0.001654556, 0.001654026, 0.001653553, 0.001653125, 0.001652884, 0.001651846, 0.001651117, 0.001649525, 0.001647718, 0.001646624, 0.001644971, 0.001643996, 0.001642338, 0.001642906", \
                        "0.001656123, 0.001655668, 0.001655457, 0.001655255, 0.001654757, 0.001654308, 0.001653899, 0.001653526, 0.001652661, 0.001651943, 0.001650354, 0.001648509, 0.001647369, 0.001646878, 0.001644625, 0.001642988, 0.001643407" \
                    );
                }
                receiver_capacitance1_rise ("del_14x17_inv_1") {
                    values ( \
                        "0.001580019, 0.001634021, 0.001656176, 0.001675612, 0.001716895, 0.001746885, 0.001766662, 0.001784333, 0.001815887, 0.001834847, 0.001856123, 0.001878111, 0.001886365, 0.001894536, 0.001897559, 0.001900555, 0.001901669", \
                        "0.001716271, 0.001736971, 0.001746798, 0.001756085, 0.001777956, 0.001795787, 0.001810255, 0.001822025, 0.001844336, 0.00185836, 0.001872187, 0.001891256, 0.001898676, 0.00190615, 0.001908945, 0.00191173, 0.00191277", \
                        "0.001801153, 0.001806822, 0.001810285, 0.001813924, 0.001823727, 0.001832912, 0.00184108, 0.001848221, 0.00186296, 0.00187311, 0.001885565, 0.001896701, 0.001903114, 0.001909769, 0.001912308, 0.001914867, 0.001915828", \
                        "0.0018548, 0.001852824, 0.001852958, 0.001853543, 0.001856459, 0.001860261, 0.001864269, 0.001868166, 0.001877174, 0.001884075, 0.001893317, 0.001903963, 0.001905742, 0.001911604, 0.001913895, 0.001916234, 0.001917121", \
                        "0.001928788, 0.001917696, 0.001913984, 0.001911065, 0.001905913, 0.001903144, 0.001901747, 0.001901179, 0.001901656, 0.001903225, 0.00190659, 0.001912187, 0.001910046, 0.001915976, 0.001915939, 0.001917787, 0.001918507", \
                        "0.00196945, 0.001955486, 0.001950209, 0.001945462, 0.001936317, 0.001930254, 0.001926305, 0.001923516, 0.0019193, 0.001917537, 0.001916673, 0.001918109, 0.001919125, 0.001916099, 0.001917322, 0.001918699, 0.001919255", \
                        "0.00202425, 0.002006586, 0.002000355, 0.001995058, 0.001984187, 0.001975295, 0.001967841, 0.00196199, 0.001950925, 0.001943779, 0.001935716, 0.00192856, 0.001926889, 0.001921354, 0.00191998, 0.001920246, 0.001920416", \
                        "0.002063237, 0.00203782, 0.002029411, 0.002022635, 0.002009779, 0.001999981, 0.001992609, 0.001986467, 0.001973863, 0.001964808, 0.001953101, 0.001939578, 0.001934556, 0.001932194, 0.001927547, 0.001921648, 0.001921411", \
                        "0.002137591, 0.002096506, 0.002082779, 0.002071757, 0.002050651, 0.002036617, 0.002026488, 0.002018728, 0.002004282, 0.001994389, 0.001980482, 0.001960073, 0.001950252, 0.001937774, 0.001935196, 0.001926639, 0.001923687", \
                        "0.002197793, 0.002145727, 0.002127859, 0.002113368, 0.002085324, 0.002066555, 0.002053038, 0.002042784, 0.002024329, 0.002012604, 0.001997514, 0.001975186, 0.001962924, 0.001947824, 0.001939813, 0.001931888, 0.00192769", \
                        "0.002254385, 0.00219421, 0.002172874, 0.002155326, 0.002120817, 0.002097372, 0.002080353, 0.002067399, 0.002044137, 0.002029622, 0.002011893, 0.001988074, 0.001974636, 0.001956263, 0.001947913, 0.001936627, 0.001931888", \
                        "0.002300009, 0.002235669, 0.002212004, 0.002192248, 0.002152696, 0.002125359, 0.002105314, 0.002089958, 0.002062238, 0.002044938, 0.00202411, 0.001997982, 0.001984, 0.001963707, 0.00195277, 0.001940774, 0.001938529", \
                        "0.002337399, 0.002271365, 0.002246249, 0.002224976, 0.002181596, 0.002151057, 0.002128415, 0.002110943, 0.002079172, 0.002059244, 0.002035297, 0.00200625, 0.00199168, 0.001969572, 0.001958301, 0.001944539, 0.001940542", \
                        "0.002368154, 0.002302271, 0.002276366, 0.002254114, 0.002207923, 0.002174792, 0.002149938, 0.002130611, 0.002095366, 0.0020728, 0.002045843, 0.00201361, 0.001998223, 0.001976942, 0.001963336, 0.001948057, 0.001943082" \
                    );
                }
                receiver_capacitance2_fall ("del_14x17_inv_1") {
                    values ( \
                        "0.001802462, 0.001794217, 0.001791261, 0.0017888, 0.00178393, 0.001780089, 0.00177727, 0.00177503, 0.001770826, 0.001768134, 0.001764917, 0.001761315, 0.00175987, 0.001758377, 0.001757805, 0.001757223, 0.001757003", \
                        "0.001932295, 0.00188654, 0.001872017, 0.001860625, 0.001839481, 0.001825942, 0.001816779, 0.001809623, 0.001797041, 0.001789391, 0.00178047, 0.001770528, 0.001766503, 0.001762298, 0.001760676, 0.00175903, 0.001758407", \
                        "0.00207741, 0.001995392, 0.001968373, 0.00194694, 0.001906795, 0.001880999, 0.001863021, 0.001849752, 0.001827273, 0.001813564, 0.001797861, 0.001780623, 0.001773667, 0.001766374, 0.001763546, 0.00176066, 0.001759563", \
                        "0.002215065, 0.002096496, 0.002059188, 0.002029506, 0.001972933, 0.001935921, 0.00190988, 0.001890576, 0.001857218, 0.001837446, 0.001815257, 0.0017906, 0.001780698, 0.001770335, 0.001766316, 0.001762209, 0.001760645", \
                        "0.002400892, 0.002323745, 0.002274582, 0.00222435, 0.00211698, 0.002055393, 0.002013394, 0.001981853, 0.001926316, 0.001893251, 0.001854987, 0.001813534, 0.001796822, 0.001779425, 0.001772624, 0.001765718, 0.001763087", \
                        "0.002441649, 0.002419332, 0.002399099, 0.002372667, 0.002280456, 0.002184094, 0.002113157, 0.002067627, 0.001992488, 0.00194704, 0.00189376, 0.001835977, 0.001812774, 0.001788381, 0.001778894, 0.001769199, 0.001765505", \
                        "0.002453239, 0.002452706, 0.002451628, 0.002449539, 0.002435845, 0.002405653, 0.002358147, 0.002298648, 0.002145928, 0.002063743, 0.001980639, 0.001887104, 0.001848843, 0.001808752, 0.001793232, 0.001777148, 0.001771016", \
                        "0.002455, 0.00245536, 0.002455461, 0.002455466, 0.002454427, 0.002449887, 0.002438821, 0.002418821, 0.002322218, 0.002202225, 0.002062228, 0.001936622, 0.001884372, 0.001828849, 0.001807244, 0.001785056, 0.001776501", \
                        "0.002455509, 0.002456039, 0.002456265, 0.002456472, 0.002456952, 0.002457305, 0.002457433, 0.002457035, 0.0024489, 0.002420131, 0.002294568, 0.002043998, 0.001962941, 0.001874452, 0.001839211, 0.00180291, 0.001789038", \
                        "0.002455148, 0.002455688, 0.002455929, 0.002456153, 0.002456681, 0.002457129, 0.002457512, 0.002457831, 0.002458026, 0.002455054, 0.002420751, 0.002164963, 0.00203691, 0.001918705, 0.001870665, 0.001820512, 0.001801272", \
                        "0.002454725, 0.002455235, 0.002455465, 0.002455682, 0.002456205, 0.002456661, 0.002457062, 0.002457418, 0.002458182, 0.002458532, 0.002453612, 0.002320556, 0.002127828, 0.001967755, 0.001906074, 0.001840639, 0.001815242", \
                        "0.002454386, 0.002454856, 0.002455073, 0.00245528, 0.002455778, 0.002456221, 0.002456616, 0.002456972, 0.00245777, 0.00245839, 0.002458486, 0.002406483, 0.002244569, 0.00201481, 0.001940437, 0.001860534, 0.001829157", \
                        "0.002454137, 0.002454572, 0.002454775, 0.002454968, 0.00245544, 0.002455863, 0.002456245, 0.002456592, 0.002457384, 0.002458027, 0.002458896, 0.00244138, 0.002340663, 0.002061034, 0.001973862, 0.00188015, 0.001842993", \
                        "0.002453917, 0.00245432, 0.002454509, 0.00245469, 0.002455136, 0.002455538, 0.002455905, 0.002456241, 0.002457016, 0.002457655, 0.002458643, 0.002453817, 0.002399392, 0.002111475, 0.002006362, 0.001899451, 0.001856677" \
                    );
                }
                receiver_capacitance2_rise ("del_14x17_inv_1") {
                    values ( \
                        "0.001998796, 0.001904526, 0.001870958, 0.001843158, 0.001787935, 0.001750212, 0.001723532, 0.001703037, 0.001667392, 0.001646473, 0.001623383, 0.001599916, 0.001591203, 0.00158263, 0.001579468, 0.001576343, 0.001575183", \
                        "0.002282648, 0.002119865, 0.002056795, 0.002009699, 0.001920947, 0.001861337, 0.001818327, 0.001785852, 0.001728695, 0.001694517, 0.001656526, 0.001615393, 0.001599551, 0.001583569, 0.00157756, 0.001571539, 0.00156928", \
                        "0.002292414, 0.002269639, 0.00224585, 0.002212819, 0.002096656, 0.001993097, 0.001928578, 0.001883028, 0.001803126, 0.001754714, 0.001699137, 0.001639904, 0.001616143, 0.0015918, 0.001582546, 0.001573217, 0.001569701", \
                        "0.002245667, 0.002246543, 0.002244407, 0.002239691, 0.002208283, 0.002145751, 0.002065317, 0.00199027, 0.001876389, 0.00181442, 0.001742826, 0.001664464, 0.001633895, 0.00160134, 0.001588871, 0.00157625, 0.00157148", \
                        "0.002176522, 0.002187519, 0.002191187, 0.002194043, 0.002198684, 0.002198921, 0.002192442, 0.002176116, 0.002081015, 0.001963361, 0.001841487, 0.001722584, 0.001675378, 0.001624477, 0.001604672, 0.001584537, 0.001576894", \
                        "0.002137918, 0.002151813, 0.002157059, 0.002161775, 0.002170841, 0.00217677, 0.002180271, 0.002181611, 0.002167619, 0.002115606, 0.001953625, 0.001779664, 0.001715163, 0.001647753, 0.00162089, 0.001593356, 0.001582865", \
                        "0.002085158, 0.002102771, 0.002108979, 0.002114253, 0.002125568, 0.002134353, 0.002141323, 0.002147128, 0.002157915, 0.00216317, 0.002144715, 0.001917004, 0.001806777, 0.0017005, 0.001658094, 0.001614016, 0.001597082", \
                        "0.002047063, 0.002072437, 0.002080826, 0.002087585, 0.002100813, 0.00211015, 0.002117484, 0.002123591, 0.002136104, 0.002145039, 0.002154626, 0.002072935, 0.001901833, 0.001750757, 0.001693645, 0.001634559, 0.001611357", \
                        "0.001973605, 0.002014653, 0.002028362, 0.002039369, 0.002060437, 0.002074435, 0.002084534, 0.002092265, 0.002106642, 0.002116474, 0.002130268, 0.002146815, 0.002112606, 0.001865781, 0.001773641, 0.001680429, 0.001643776", \
                        "0.001913801, 0.001965834, 0.001983686, 0.001998163, 0.002026174, 0.002044912, 0.002058401, 0.00206863, 0.002087025, 0.002098697, 0.002113693, 0.002135722, 0.002143358, 0.002013734, 0.001852909, 0.001724767, 0.001675061", \
                        "0.001857579, 0.001917593, 0.001938915, 0.00195645, 0.001990927, 0.002014345, 0.002031337, 0.002044269, 0.002067478, 0.002081945, 0.002099593, 0.002123237, 0.002136279, 0.00211347, 0.001969127, 0.001774822, 0.001710499", \
                        "0.001811971, 0.001876282, 0.001899933, 0.001919677, 0.001959201, 0.001986511, 0.002006534, 0.002021868, 0.002049539, 0.002066795, 0.002087551, 0.002113522, 0.002127367, 0.002138022, 0.002068947, 0.001824154, 0.001745377", \
                        "0.001774698, 0.001840704, 0.001865807, 0.001887069, 0.001930422, 0.001960936, 0.001983557, 0.002001008, 0.002032733, 0.002052622, 0.0020765, 0.002105404, 0.002119861, 0.002139094, 0.002117592, 0.001877473, 0.001779642", \
                        "0.001744012, 0.001809869, 0.001835762, 0.001858004, 0.001904167, 0.001937275, 0.001962109, 0.001981418, 0.002016806, 0.002039147, 0.00206604, 0.002098139, 0.002113421, 0.002134992, 0.002134804, 0.001943351, 0.001813585" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_14x17_inv_1") {
                    values ( \
                        "0.01130133, 0.01571121, 0.01789637, 0.02009493, 0.02594325, 0.0317969, 0.03764809, 0.04349789, 0.05911654, 0.07473416, 0.1059667, 0.1893647, 0.2727614, 0.4954556, 0.7181481, 1.312809, 1.907472", \
                        "0.01163077, 0.0156987, 0.01789219, 0.02008746, 0.02594576, 0.03180616, 0.03768339, 0.04353612, 0.05915997, 0.074773, 0.1060061, 0.1894012, 0.2727967, 0.4954905, 0.7181822, 1.312843, 1.907506", \
                        "0.01434033, 0.0175773, 0.01935101, 0.02120195, 0.02640343, 0.03186923, 0.03766662, 0.0435234, 0.05922464, 0.07482152, 0.1060597, 0.1894439, 0.2728376, 0.4955287, 0.7182223, 1.312882, 1.907545", \
                        "0.01792021, 0.02055188, 0.02205641, 0.02365695, 0.02828751, 0.03328286, 0.03852024, 0.04394778, 0.0591631, 0.07479109, 0.1061053, 0.189494, 0.2728872, 0.4955736, 0.7182596, 1.312921, 1.907585", \
                        "0.0235489, 0.02761381, 0.02945094, 0.03119358, 0.03496356, 0.03899314, 0.043391, 0.04804604, 0.06144822, 0.07592623, 0.1061687, 0.189588, 0.2729891, 0.495676, 0.7183614, 1.313012, 1.907675", \
                        "0.02874584, 0.03345085, 0.0355365, 0.03750427, 0.04231924, 0.04662595, 0.05032886, 0.05434473, 0.06626206, 0.07947259, 0.1074733, 0.1895994, 0.2730379, 0.4957721, 0.718456, 1.313115, 1.907769", \
                        "0.03914198, 0.04531596, 0.04800832, 0.05051342, 0.05652723, 0.06187988, 0.06676596, 0.07131838, 0.08212411, 0.0929456, 0.1171618, 0.1916601, 0.2731019, 0.4959019, 0.7187201, 1.313315, 1.907995", \
                        "0.0479368, 0.05547449, 0.05876558, 0.0618005, 0.06901008, 0.0753457, 0.08106004, 0.0863054, 0.09892619, 0.1101474, 0.131423, 0.1991023, 0.2755719, 0.4959379, 0.7187281, 1.313531, 1.908191", \
                        "0.06476102, 0.07498832, 0.07944565, 0.0835515, 0.09333997, 0.1018451, 0.109409, 0.1162851, 0.1324232, 0.1465054, 0.170795, 0.2284051, 0.2949685, 0.4984139, 0.7188526, 1.31382, 1.908795", \
                        "0.07906543, 0.09131394, 0.09670303, 0.1017385, 0.1137404, 0.1241778, 0.1334419, 0.1418489, 0.161382, 0.1780387, 0.2065444, 0.266953, 0.3256068, 0.5123458, 0.7215301, 1.313976, 1.909021", \
                        "0.0939867, 0.1080157, 0.1142902, 0.1201405, 0.1342874, 0.1466448, 0.1576553, 0.167723, 0.1909132, 0.210775, 0.2437414, 0.3122539, 0.3686964, 0.5388566, 0.735184, 1.314018, 1.908919", \
                        "0.1079112, 0.1233686, 0.1303396, 0.1368936, 0.1527606, 0.1667894, 0.1793577, 0.1908502, 0.2174191, 0.2401112, 0.2776165, 0.3541833, 0.4153855, 0.5729554, 0.7578536, 1.315554, 1.90915", \
                        "0.1212238, 0.1378486, 0.1453688, 0.1525172, 0.1698752, 0.185358, 0.1992926, 0.2120541, 0.2417425, 0.2668476, 0.3090141, 0.3932979, 0.4596556, 0.6127354, 0.7868777, 1.323651, 1.90924", \
                        "0.1341246, 0.1517189, 0.1597526, 0.1673794, 0.1860401, 0.2027136, 0.2179035, 0.2317669, 0.2643273, 0.2919451, 0.3381074, 0.4301665, 0.5014978, 0.6563719, 0.8211589, 1.338166, 1.91018" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
