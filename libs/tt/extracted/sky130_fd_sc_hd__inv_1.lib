/* sky130_fd_sc_hd__inv_1_extracted_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("sky130_fd_sc_hd__inv_1_extracted_tt") {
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
    lu_table_template ("del_12x14_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
        index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (9 and 43 of 288), 11 x 13 (0 and 1 of 960), 12 x 14 (0 and 0 of 1144) */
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
            capacitance : 0.002423152;
            fall_capacitance : 0.002423019;
            rise_capacitance : 0.002423152;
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
                cell_fall ("del_12x14_inv_1") {
                    values ( \
                        "0.01370007, 0.01515537, 0.01658057, 0.01845339, 0.02030293, 0.02396137, 0.0336301, 0.04324375, 0.06883439, 0.09439066, 0.1625956, 0.2307851, 0.4128571, 0.5949242", \
                        "0.01825581, 0.01981948, 0.02125638, 0.02314914, 0.02501971, 0.02871649, 0.03843574, 0.04806378, 0.07368095, 0.09925651, 0.1674825, 0.2356801, 0.4177606, 0.599831", \
                        "0.02480955, 0.02736055, 0.02966917, 0.03247028, 0.03502386, 0.03958667, 0.04972931, 0.05938031, 0.08500147, 0.1105383, 0.1787678, 0.2469783, 0.429072, 0.6111473", \
                        "0.02922256, 0.03258869, 0.0356394, 0.03933854, 0.0427093, 0.04872922, 0.06187333, 0.0725831, 0.0981885, 0.1237292, 0.1918234, 0.2600214, 0.4421199, 0.6241979", \
                        "0.03206868, 0.03611953, 0.03978834, 0.04423702, 0.04829142, 0.05552416, 0.07130577, 0.08411778, 0.1114735, 0.1369814, 0.2050533, 0.2730995, 0.4551824, 0.6372569", \
                        "0.03551008, 0.04087313, 0.04572974, 0.05161655, 0.0569759, 0.06653572, 0.08735617, 0.1042071, 0.1396234, 0.1677283, 0.2356667, 0.3036675, 0.4853493, 0.6673956", \
                        "0.03647159, 0.04293848, 0.04878893, 0.05588076, 0.06233749, 0.0738461, 0.09889084, 0.1191295, 0.1615702, 0.1951089, 0.2664429, 0.3343357, 0.5158476, 0.6975867", \
                        "0.03381495, 0.04237366, 0.05012139, 0.0595142, 0.06806019, 0.08330284, 0.1164409, 0.1431826, 0.1990924, 0.2430767, 0.3338716, 0.4054424, 0.5865398, 0.7680011", \
                        "0.02736353, 0.03764074, 0.04695123, 0.05824407, 0.06853323, 0.08687952, 0.1267868, 0.1589801, 0.2262007, 0.2789667, 0.3875601, 0.4724457, 0.6575694, 0.8387843", \
                        "0.01722727, 0.0292042, 0.04006545, 0.05325219, 0.06527107, 0.08672331, 0.1334193, 0.1711083, 0.2497465, 0.3114338, 0.4380234, 0.5366623, 0.7397683, 0.9205865", \
                        "0.005199314, 0.01866863, 0.03089809, 0.0457464, 0.05929368, 0.08349812, 0.1362439, 0.1788464, 0.267739, 0.337403, 0.4802078, 0.5912757, 0.8189244, 1.002674", \
                        "-0.02252132, -0.006484597, 0.008091511, 0.02582997, 0.04203286, 0.07101097, 0.1343244, 0.1855488, 0.2925697, 0.3763823, 0.5479818, 0.6810157, 0.952942, 1.164726" \
                    );
                }
                cell_rise ("del_12x14_inv_1") {
                    values ( \
                        "0.02489213, 0.02829252, 0.03162725, 0.03600737, 0.0403302, 0.0488576, 0.07123946, 0.09338646, 0.1521776, 0.2108077, 0.3671788, 0.5234716, 0.9407414, 1.357981", \
                        "0.03020593, 0.03352507, 0.03681396, 0.04116626, 0.04548556, 0.05403661, 0.07654439, 0.09881641, 0.1578123, 0.2165472, 0.3730442, 0.5293901, 0.9467171, 1.363979", \
                        "0.04393494, 0.0471637, 0.05033938, 0.05457631, 0.05881063, 0.06725812, 0.08968173, 0.1119598, 0.1710518, 0.2299235, 0.3866204, 0.5430648, 0.9605059, 1.377815", \
                        "0.0570379, 0.0615044, 0.06555233, 0.07047353, 0.07489096, 0.0832167, 0.1054635, 0.1276679, 0.186718, 0.2455316, 0.4023455, 0.5588689, 0.9764136, 1.39377", \
                        "0.06815891, 0.07353697, 0.07839493, 0.08428101, 0.08964764, 0.09925376, 0.1215383, 0.1436918, 0.2026098, 0.2614245, 0.4181475, 0.5747158, 0.9923405, 1.409737", \
                        "0.08963957, 0.09681283, 0.1032792, 0.1110935, 0.1181856, 0.130816, 0.1583434, 0.1809744, 0.2396745, 0.2983883, 0.4549679, 0.6113786, 1.029111, 1.446571", \
                        "0.107791, 0.1164708, 0.1243, 0.1337605, 0.1423426, 0.1575923, 0.1906523, 0.2173997, 0.2770778, 0.3356601, 0.4921103, 0.6484371, 1.065945, 1.483453", \
                        "0.1432623, 0.1547113, 0.1650813, 0.1776548, 0.1890843, 0.209408, 0.2533576, 0.2886638, 0.3624419, 0.4221626, 0.5782057, 0.7344053, 1.151462, 1.568594", \
                        "0.1740436, 0.187629, 0.2000003, 0.2150566, 0.2287933, 0.2532998, 0.3064269, 0.3490701, 0.4377246, 0.5074057, 0.6647356, 0.820719, 1.237549, 1.654423", \
                        "0.2064133, 0.2219923, 0.236246, 0.253657, 0.2696065, 0.2981766, 0.360438, 0.4105295, 0.5144863, 0.5957563, 0.7647846, 0.9205036, 1.336941, 1.753724", \
                        "0.236706, 0.2539636, 0.269791, 0.2891999, 0.3070318, 0.3390795, 0.4093338, 0.4660472, 0.5838459, 0.6757462, 0.8641488, 1.0205, 1.436591, 1.853191", \
                        "0.2934362, 0.3134469, 0.3318719, 0.3545555, 0.3754931, 0.4133387, 0.4971025, 0.5652929, 0.7075631, 0.8184669, 1.044632, 1.220404, 1.636288, 2.052492" \
                    );
                }
                fall_transition ("del_12x14_inv_1") {
                    values ( \
                        "0.008083684, 0.009846134, 0.01160855, 0.01396409, 0.01631973, 0.0210317, 0.03360991, 0.04618307, 0.07976933, 0.1133558, 0.2030435, 0.2927312, 0.5322285, 0.7717271", \
                        "0.009453842, 0.01085484, 0.01233946, 0.01441927, 0.01657885, 0.02105716, 0.03361838, 0.04620475, 0.07979364, 0.1133823, 0.2030663, 0.292755, 0.5322501, 0.7717483", \
                        "0.01540543, 0.01705635, 0.01857965, 0.02045535, 0.02215333, 0.02546365, 0.03569454, 0.04701709, 0.0798305, 0.1134474, 0.2031352, 0.2928165, 0.5323062, 0.771802", \
                        "0.02107387, 0.02315989, 0.02505973, 0.02738788, 0.02953813, 0.03345431, 0.0423915, 0.05196764, 0.08133368, 0.1135576, 0.2032256, 0.2929013, 0.5323746, 0.7718601", \
                        "0.02610659, 0.02856572, 0.03080547, 0.03353108, 0.03603488, 0.04056627, 0.05074347, 0.05941247, 0.08573905, 0.1156609, 0.2032226, 0.2929894, 0.5324297, 0.7719368", \
                        "0.03625389, 0.03947469, 0.04238269, 0.0458994, 0.04911094, 0.05486358, 0.06763707, 0.07827439, 0.1019217, 0.1273027, 0.2061764, 0.2929981, 0.53262, 0.7721296", \
                        "0.04519308, 0.04906483, 0.05254135, 0.05674071, 0.06056508, 0.06738938, 0.08239187, 0.09477966, 0.1216275, 0.1444658, 0.2156041, 0.2966961, 0.5326635, 0.7723349", \
                        "0.06330762, 0.06841413, 0.07300985, 0.07853678, 0.08355571, 0.09247462, 0.1118843, 0.1277286, 0.1615671, 0.1890508, 0.2511963, 0.3209712, 0.5366313, 0.7723804", \
                        "0.07941417, 0.0855548, 0.09108419, 0.09772814, 0.103754, 0.1144515, 0.1376356, 0.1564448, 0.196261, 0.2283381, 0.2968687, 0.3580356, 0.554599, 0.7766535", \
                        "0.09649357, 0.1036735, 0.1101278, 0.1179018, 0.1249428, 0.1374478, 0.1644882, 0.1863089, 0.2322995, 0.2690407, 0.3468982, 0.4100377, 0.5873522, 0.7949709", \
                        "0.1124904, 0.1205946, 0.1278694, 0.1366659, 0.1446273, 0.1587323, 0.1892614, 0.2138366, 0.2654215, 0.3064473, 0.3927798, 0.4623254, 0.6290918, 0.8232858", \
                        "0.1423762, 0.1520671, 0.1608046, 0.1713569, 0.1809265, 0.1978883, 0.2346095, 0.2640909, 0.3256956, 0.374391, 0.4759296, 0.5570038, 0.7297052, 0.9004524" \
                    );
                }
                receiver_capacitance1_fall ("del_12x14_inv_1") {
                    values ( \
                        "0.001854241, 0.001861408, 0.00186726, 0.001877601, 0.001880398, 0.001890446, 0.001906113, 0.001914355, 0.001924506, 0.001928907, 0.001933686, 0.00193558, 0.001937532, 0.001938279", \
                        "0.001900977, 0.001903784, 0.001906157, 0.001908806, 0.001910997, 0.001914375, 0.001920201, 0.001925797, 0.001933604, 0.001937336, 0.001941643, 0.001943425, 0.001945309, 0.001946042", \
                        "0.001931018, 0.001932139, 0.001933099, 0.001934126, 0.001934977, 0.001936309, 0.001938147, 0.001938844, 0.001939674, 0.001942205, 0.001945521, 0.001947029, 0.001948717, 0.0019494", \
                        "0.001943208, 0.001943639, 0.001944028, 0.001944489, 0.001944886, 0.001945525, 0.001946432, 0.0019468, 0.001946244, 0.001944772, 0.001948924, 0.001948339, 0.001949817, 0.001950444", \
                        "0.001949573, 0.001949674, 0.001950623, 0.001949956, 0.001950121, 0.001950409, 0.001950873, 0.001952141, 0.001950485, 0.001949394, 0.001948042, 0.001949061, 0.001950353, 0.001950926", \
                        "0.0019573, 0.001957069, 0.001956884, 0.001956716, 0.001956586, 0.001956396, 0.001956157, 0.001955985, 0.001955371, 0.001954652, 0.001951911, 0.001950081, 0.001951018, 0.001951479", \
                        "0.001961349, 0.001960989, 0.001961355, 0.001960367, 0.001960104, 0.001959685, 0.001959069, 0.001958684, 0.00195969, 0.001957383, 0.001955272, 0.001953056, 0.001951426, 0.001951792", \
                        "0.001966613, 0.001966132, 0.001965707, 0.001965226, 0.001964806, 0.00196411, 0.001962915, 0.001962201, 0.001961155, 0.001960475, 0.001958909, 0.00195752, 0.001954134, 0.001952256", \
                        "0.001969617, 0.001969116, 0.001968666, 0.001968146, 0.001967686, 0.001966901, 0.001965476, 0.0019645, 0.001963063, 0.001962221, 0.001960811, 0.001959729, 0.001956842, 0.001954582", \
                        "0.001971792, 0.001971307, 0.001970865, 0.001970347, 0.001969882, 0.001969075, 0.001967548, 0.001966469, 0.001964788, 0.001965056, 0.001962156, 0.001961137, 0.001958665, 0.001956873", \
                        "0.001973238, 0.001972778, 0.001972356, 0.001971855, 0.0019714, 0.001970601, 0.00196904, 0.00196791, 0.001966075, 0.001964935, 0.001963246, 0.001962194, 0.001959982, 0.001961562", \
                        "0.001975059, 0.00197465, 0.001974269, 0.001973811, 0.001973389, 0.001972634, 0.001971096, 0.001969937, 0.00196795, 0.001966667, 0.001964811, 0.001963717, 0.001961768, 0.001962125" \
                    );
                }
                receiver_capacitance1_rise ("del_12x14_inv_1") {
                    values ( \
                        "0.001981984, 0.002014056, 0.002039429, 0.002065668, 0.002085601, 0.002113405, 0.002152965, 0.002171996, 0.002193214, 0.002201666, 0.002210334, 0.002213623, 0.002216929, 0.00221817", \
                        "0.002061321, 0.002078702, 0.002093726, 0.002110506, 0.00212422, 0.002144853, 0.002175024, 0.002189056, 0.002206274, 0.002214027, 0.002222109, 0.002225207, 0.002228336, 0.002229514", \
                        "0.002161227, 0.002163966, 0.002167223, 0.002171856, 0.002176401, 0.002184598, 0.002199918, 0.002208879, 0.002219313, 0.00222238, 0.002227828, 0.002230412, 0.002233081, 0.002234103", \
                        "0.002222104, 0.002218452, 0.002216208, 0.002214627, 0.002214033, 0.002214406, 0.002218401, 0.002222274, 0.002229701, 0.002230637, 0.002230894, 0.002232585, 0.002234733, 0.002235575", \
                        "0.002259687, 0.002252363, 0.002247381, 0.002242806, 0.002239598, 0.002235691, 0.002232572, 0.002232698, 0.002234639, 0.002235864, 0.00223586, 0.002234109, 0.002235708, 0.002236373", \
                        "0.002316263, 0.002306491, 0.002298587, 0.002290034, 0.002283551, 0.002272953, 0.002258266, 0.00225148, 0.002245831, 0.002244341, 0.002242511, 0.002240988, 0.00223736, 0.002237614", \
                        "0.002349125, 0.002337282, 0.002328329, 0.00231898, 0.002311431, 0.002300363, 0.002280166, 0.002269529, 0.002257044, 0.002252257, 0.002247397, 0.002245252, 0.002243509, 0.002238693", \
                        "0.002407839, 0.002388525, 0.00237451, 0.002360758, 0.002350503, 0.002335887, 0.002313046, 0.002299125, 0.002278784, 0.002270475, 0.002258021, 0.002253557, 0.002247842, 0.002244419", \
                        "0.002457767, 0.002431876, 0.002412981, 0.002394427, 0.002380672, 0.002361458, 0.002333768, 0.002318407, 0.002295192, 0.002282508, 0.002267012, 0.002260405, 0.002252756, 0.002249028", \
                        "0.0025083, 0.002476275, 0.002452621, 0.002429337, 0.002411747, 0.002387342, 0.002352761, 0.002334868, 0.002309624, 0.002295336, 0.002276113, 0.002267347, 0.002257367, 0.002252908", \
                        "0.002552878, 0.002516076, 0.002488512, 0.002460935, 0.002440229, 0.0024111, 0.002369749, 0.002348768, 0.002321354, 0.002305763, 0.002284175, 0.002273663, 0.002261517, 0.002257662", \
                        "0.002627744, 0.002584718, 0.002551485, 0.002517455, 0.002491445, 0.002454271, 0.002400622, 0.002373399, 0.002338962, 0.00232194, 0.002297725, 0.002284815, 0.002268991, 0.002262486" \
                    );
                }
                receiver_capacitance2_fall ("del_12x14_inv_1") {
                    values ( \
                        "0.002102075, 0.002099003, 0.002096653, 0.002094358, 0.002092098, 0.002089077, 0.002084571, 0.0020823, 0.002079613, 0.002078492, 0.002077303, 0.002076841, 0.002076367, 0.002076186", \
                        "0.002188552, 0.002170327, 0.002157499, 0.002145244, 0.002136387, 0.00212432, 0.002107825, 0.002099712, 0.002090141, 0.002086112, 0.002081791, 0.002080093, 0.002078351, 0.002077686", \
                        "0.002392562, 0.002340653, 0.002303394, 0.002267548, 0.002241608, 0.002206582, 0.002160083, 0.002138411, 0.002113357, 0.002102698, 0.002091257, 0.002086742, 0.002082084, 0.002080299", \
                        "0.002612457, 0.002520727, 0.002458814, 0.002401084, 0.002358593, 0.002299973, 0.002220372, 0.002182803, 0.002139513, 0.002121562, 0.002101994, 0.002094229, 0.002086254, 0.002083195", \
                        "0.00277539, 0.002702214, 0.002621777, 0.002529586, 0.002467307, 0.002388187, 0.002279214, 0.002226602, 0.002165523, 0.002139966, 0.002112607, 0.00210168, 0.002090401, 0.002086075", \
                        "0.00286207, 0.00285195, 0.002832414, 0.002789622, 0.002730738, 0.002598056, 0.002406638, 0.002323998, 0.002224657, 0.00218226, 0.002136734, 0.002118733, 0.002099894, 0.00209266", \
                        "0.002868882, 0.002868177, 0.002865723, 0.002857405, 0.002840559, 0.002776661, 0.002535349, 0.002415062, 0.002281941, 0.002223821, 0.002160507, 0.00213543, 0.002109347, 0.002099225", \
                        "0.002870004, 0.002870391, 0.002870707, 0.002870974, 0.002870851, 0.002867407, 0.002801364, 0.002650736, 0.002405801, 0.002315777, 0.002214542, 0.00217348, 0.002130732, 0.002114246", \
                        "0.002869615, 0.002870045, 0.002870424, 0.002870865, 0.002871238, 0.002871697, 0.002863095, 0.002811222, 0.002532877, 0.002402025, 0.002266949, 0.002210919, 0.002151826, 0.002128943", \
                        "0.002869062, 0.00286949, 0.002869874, 0.002870332, 0.002870736, 0.002871416, 0.002871825, 0.002862078, 0.002700303, 0.002501807, 0.002325052, 0.002253058, 0.002175923, 0.002145722", \
                        "0.002868591, 0.002869001, 0.002869374, 0.002869823, 0.002870226, 0.002870921, 0.00287221, 0.002871282, 0.002802614, 0.002624267, 0.002380625, 0.002293971, 0.002199722, 0.002162424", \
                        "0.002867908, 0.002868275, 0.002868614, 0.002869029, 0.002869409, 0.002870078, 0.002871455, 0.002872404, 0.002864464, 0.002798606, 0.002490881, 0.002372268, 0.002246284, 0.002195416" \
                    );
                }
                receiver_capacitance2_rise ("del_12x14_inv_1") {
                    values ( \
                        "0.0021671, 0.002124279, 0.002092222, 0.002060315, 0.002036671, 0.002004209, 0.001960804, 0.001941044, 0.00191943, 0.001910937, 0.001902303, 0.001899055, 0.001895796, 0.001894576", \
                        "0.002381569, 0.002303687, 0.002246751, 0.002190754, 0.002149365, 0.002092333, 0.002015239, 0.001979431, 0.001938826, 0.001922222, 0.001904945, 0.001898307, 0.001891577, 0.00188903", \
                        "0.002661264, 0.002636284, 0.00259134, 0.002507197, 0.002417775, 0.002295336, 0.002148305, 0.002078095, 0.001996541, 0.001962986, 0.00192667, 0.001912446, 0.001897887, 0.001892345", \
                        "0.002615059, 0.002618329, 0.002619259, 0.002615257, 0.002601972, 0.002538905, 0.002299436, 0.002189722, 0.002064211, 0.002010969, 0.001954233, 0.001931487, 0.001908031, 0.001899062", \
                        "0.00257994, 0.002587179, 0.002592054, 0.00259634, 0.002598555, 0.002593721, 0.002474546, 0.00230384, 0.00213055, 0.002058946, 0.001981384, 0.001950902, 0.001918685, 0.001906321", \
                        "0.002525786, 0.002535503, 0.00254335, 0.002551844, 0.002558625, 0.002568701, 0.002577379, 0.00253975, 0.002283078, 0.002166457, 0.002043978, 0.001994679, 0.001943534, 0.001923476", \
                        "0.00249397, 0.002505767, 0.002514672, 0.002523973, 0.002531473, 0.002543146, 0.002562259, 0.002568308, 0.002456694, 0.002273709, 0.00210497, 0.002038129, 0.001967864, 0.001940647", \
                        "0.002436325, 0.002455604, 0.002469583, 0.002483298, 0.002493516, 0.002508056, 0.002530753, 0.002544513, 0.002558726, 0.002512518, 0.002240079, 0.002133963, 0.002022737, 0.001979061", \
                        "0.002386865, 0.002412724, 0.002431588, 0.00245011, 0.002463833, 0.00248298, 0.002510581, 0.002525779, 0.002548581, 0.00255471, 0.002403464, 0.002227473, 0.00207641, 0.002016795", \
                        "0.002336622, 0.00236862, 0.002392247, 0.002415641, 0.002433065, 0.002457412, 0.002491887, 0.002509672, 0.002534727, 0.002548421, 0.002518102, 0.002357038, 0.002136719, 0.002059736", \
                        "0.002292218, 0.002328996, 0.002356537, 0.002384088, 0.002404767, 0.002433844, 0.002475101, 0.002495985, 0.002523653, 0.002538633, 0.002548235, 0.002469009, 0.002195835, 0.002101856", \
                        "0.002217571, 0.002260576, 0.002293788, 0.002327795, 0.002353781, 0.002390909, 0.002444476, 0.002471616, 0.002505909, 0.002522786, 0.002546217, 0.002544734, 0.002331885, 0.002183981" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_12x14_inv_1") {
                    values ( \
                        "0.0202096, 0.0245966, 0.02898261, 0.03483784, 0.0406866, 0.05238377, 0.0836194, 0.1148532, 0.1982513, 0.2816477, 0.5043423, 0.7270348, 1.321695, 1.916359", \
                        "0.02020874, 0.02459471, 0.02898261, 0.03483766, 0.0406947, 0.05240248, 0.08365465, 0.1148907, 0.1982849, 0.2816812, 0.5043768, 0.7270692, 1.321729, 1.916393", \
                        "0.02359902, 0.02705132, 0.03072108, 0.03587305, 0.04122566, 0.05240872, 0.08366289, 0.1149253, 0.1983814, 0.2817713, 0.5044555, 0.7271499, 1.321809, 1.916472", \
                        "0.03117397, 0.03392075, 0.03683745, 0.04108812, 0.04564066, 0.05542774, 0.08411802, 0.1149362, 0.1984048, 0.2818816, 0.5045619, 0.7272407, 1.321903, 1.916564", \
                        "0.03749098, 0.04114176, 0.04452015, 0.04832935, 0.05221759, 0.06081089, 0.08699832, 0.1158008, 0.1983918, 0.2818758, 0.5046736, 0.7273294, 1.321999, 1.916658", \
                        "0.05051201, 0.05508347, 0.0592388, 0.06431481, 0.06903168, 0.0776424, 0.09921665, 0.1242761, 0.1998889, 0.2818843, 0.5047824, 0.7275632, 1.322228, 1.916878", \
                        "0.06184602, 0.0673212, 0.07224507, 0.07823608, 0.08370384, 0.09357068, 0.1157166, 0.1376417, 0.2067464, 0.2838691, 0.5047438, 0.7276595, 1.322482, 1.917124", \
                        "0.08370697, 0.0911373, 0.09778903, 0.1057479, 0.1129268, 0.1256548, 0.1535313, 0.1767818, 0.2348268, 0.302307, 0.5068736, 0.7277048, 1.322772, 1.917683", \
                        "0.1019565, 0.1110621, 0.1192344, 0.1289988, 0.1377994, 0.1532674, 0.186512, 0.2135223, 0.2724517, 0.3320397, 0.5201958, 0.7298983, 1.322748, 1.917824", \
                        "0.120434, 0.1311595, 0.1408119, 0.1524387, 0.162905, 0.1813283, 0.2204881, 0.2517914, 0.3183629, 0.3744637, 0.5460649, 0.7432958, 1.322933, 1.917954", \
                        "0.1372069, 0.1492595, 0.1601998, 0.173417, 0.1853899, 0.2064771, 0.2512955, 0.2867415, 0.3608679, 0.421163, 0.5797043, 0.7653513, 1.324288, 1.917895", \
                        "0.1677704, 0.1818995, 0.1948718, 0.2107033, 0.2251991, 0.2509356, 0.3059644, 0.3493085, 0.4380123, 0.5081401, 0.6622401, 0.8277032, 1.346066, 1.919006" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
