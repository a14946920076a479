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
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (18 and 83 of 576), 11 x 13 (0 and 4 of 1920), 13 x 14 (0 and 0 of 2496) */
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
                        "0.01594929, 0.01845003, 0.02085644, 0.02393383, 0.02695064, 0.03288525, 0.04824899, 0.06348583, 0.1034578, 0.1433689, 0.2483954, 0.3533965, 0.6298509, 0.9062928", \
                        "0.01991035, 0.0223935, 0.02481986, 0.02794432, 0.03100817, 0.03701875, 0.05249589, 0.06780189, 0.1078629, 0.1478116, 0.2528779, 0.3578947, 0.634366, 0.9108133", \
                        "0.02622587, 0.03001357, 0.0333677, 0.03731391, 0.04087367, 0.04714488, 0.06270542, 0.0780697, 0.1181705, 0.1581618, 0.2632977, 0.368345, 0.644847, 0.9213068", \
                        "0.03034638, 0.0352427, 0.03957659, 0.044673, 0.04926703, 0.05739635, 0.07479427, 0.09014672, 0.1302887, 0.1702502, 0.2753533, 0.3804239, 0.6569508, 0.9334202", \
                        "0.03288969, 0.03871605, 0.04386766, 0.04992693, 0.05538417, 0.06503155, 0.08564042, 0.1024365, 0.1425029, 0.1824729, 0.2874488, 0.3925226, 0.6690665, 0.9455394", \
                        "0.03559771, 0.0432097, 0.04992713, 0.05782474, 0.06492757, 0.07746673, 0.1041745, 0.1257795, 0.1709731, 0.2108524, 0.3157793, 0.4206296, 0.6970445, 0.9735236", \
                        "0.03586839, 0.04494156, 0.05295972, 0.0623812, 0.07085652, 0.0858116, 0.1176063, 0.1432653, 0.1966843, 0.2395004, 0.3442547, 0.4490594, 0.7250864, 1.001539", \
                        "0.0318657, 0.0436505, 0.05408043, 0.06635339, 0.07740883, 0.09691896, 0.1383885, 0.1717841, 0.2409736, 0.2959746, 0.4103897, 0.5149268, 0.790574, 1.066333", \
                        "0.02439894, 0.0383642, 0.05072894, 0.06530175, 0.07843548, 0.1016634, 0.1511038, 0.1909268, 0.2732981, 0.3385566, 0.4729961, 0.5812517, 0.8564514, 1.132078", \
                        "0.01341712, 0.02948942, 0.04374587, 0.06055867, 0.07573257, 0.1025995, 0.1599317, 0.2061474, 0.3017395, 0.3773629, 0.5325428, 0.6555312, 0.9326637, 1.208017", \
                        "0.0007991001, 0.01870799, 0.03460026, 0.05336991, 0.07031244, 0.1003591, 0.164599, 0.2164789, 0.3238484, 0.4087213, 0.5825359, 0.719824, 1.009215, 1.284214", \
                        "-0.01294894, 0.006589661, 0.02394565, 0.04444835, 0.06298653, 0.09587848, 0.1663225, 0.223318, 0.3413957, 0.4347253, 0.6256128, 0.7760638, 1.086017, 1.360598", \
                        "-0.02754663, -0.0065317, 0.01216254, 0.03424844, 0.05422914, 0.08972489, 0.16583, 0.2275232, 0.3554402, 0.4565889, 0.6633782, 0.8260723, 1.16016, 1.437203" \
                    );
                }
                cell_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.01975265, 0.02335188, 0.02681148, 0.03121736, 0.03550737, 0.04386879, 0.06527728, 0.08636983, 0.1415118, 0.196479, 0.3410212, 0.4854858, 0.8657983, 1.246076", \
                        "0.02513845, 0.02854743, 0.03190818, 0.03626518, 0.04055371, 0.04897989, 0.07060783, 0.09186705, 0.1472334, 0.2023066, 0.3469702, 0.4914852, 0.8718511, 1.252149", \
                        "0.03776417, 0.04185858, 0.04536588, 0.04952836, 0.05368919, 0.06198216, 0.08358024, 0.1049095, 0.1604828, 0.2157209, 0.3605967, 0.50521, 0.8856836, 1.266025", \
                        "0.04895273, 0.05431112, 0.05898437, 0.06443367, 0.0693126, 0.07781104, 0.09918669, 0.1204707, 0.1760605, 0.2312941, 0.3763336, 0.5210353, 0.9016128, 1.281999", \
                        "0.05840215, 0.06486724, 0.07049256, 0.07702794, 0.0828579, 0.09308107, 0.1151487, 0.1363741, 0.1918678, 0.2471209, 0.3921188, 0.5368833, 0.9175506, 1.297968", \
                        "0.07662328, 0.08524565, 0.09273876, 0.10143, 0.1091598, 0.12264, 0.1508885, 0.1734736, 0.2287364, 0.2839451, 0.4288663, 0.5735323, 0.9543215, 1.334826", \
                        "0.09207745, 0.1024668, 0.1115254, 0.1220408, 0.1313905, 0.1476814, 0.1816624, 0.2086672, 0.2660106, 0.3210885, 0.4659299, 0.6105735, 0.9911653, 1.371706", \
                        "0.1226364, 0.1361837, 0.1480921, 0.1620004, 0.1744184, 0.1961064, 0.2413205, 0.2770316, 0.3497884, 0.4073849, 0.5518395, 0.6963721, 1.076733, 1.456821", \
                        "0.1495661, 0.1655108, 0.1796261, 0.1961922, 0.2110601, 0.237149, 0.2917668, 0.3349283, 0.4224836, 0.4907916, 0.6382344, 0.7825592, 1.16274, 1.542812", \
                        "0.1781876, 0.1963909, 0.2125631, 0.2316471, 0.2488463, 0.279183, 0.3431116, 0.393809, 0.4965388, 0.5763275, 0.7381756, 0.8822379, 1.262019, 1.642036", \
                        "0.205185, 0.2252935, 0.2432205, 0.264427, 0.2836055, 0.3175676, 0.3896073, 0.4469687, 0.5634144, 0.6536797, 0.8355694, 0.9821604, 1.361548, 1.741433", \
                        "0.2310678, 0.2528461, 0.2722993, 0.2953764, 0.3162846, 0.3534251, 0.4326423, 0.4960622, 0.6250345, 0.725023, 0.9258405, 1.082229, 1.461251, 1.840912", \
                        "0.2561249, 0.2794021, 0.3002321, 0.324981, 0.3474312, 0.3874396, 0.4731164, 0.5420274, 0.6826205, 0.7916594, 1.010287, 1.179847, 1.561124, 1.940551" \
                    );
                }
                fall_transition ("del_13x14_nand2_1") {
                    values ( \
                        "0.01037911, 0.01331624, 0.01624985, 0.02010198, 0.02395486, 0.03165511, 0.05191298, 0.07216484, 0.1254809, 0.1787951, 0.3191711, 0.4595458, 0.8291668, 1.198782", \
                        "0.01122829, 0.01375706, 0.01642804, 0.02009686, 0.02395855, 0.03166819, 0.05194752, 0.07220306, 0.1255149, 0.1788253, 0.3192007, 0.4595732, 0.8291945, 1.198809", \
                        "0.01653309, 0.01943011, 0.02208254, 0.02479123, 0.0277019, 0.03401548, 0.05243394, 0.07220804, 0.1255949, 0.1789075, 0.3192724, 0.4596412, 0.8292586, 1.198874", \
                        "0.02159844, 0.02497444, 0.02802196, 0.03169873, 0.03509932, 0.04112937, 0.05685231, 0.07454237, 0.1255906, 0.1789512, 0.3193548, 0.459734, 0.8293365, 1.198947", \
                        "0.02630738, 0.03017484, 0.03362366, 0.03773228, 0.04150438, 0.04840407, 0.06384886, 0.07972032, 0.1272984, 0.1789729, 0.3194575, 0.4598357, 0.8294246, 1.199021", \
                        "0.03589686, 0.04083682, 0.04517345, 0.05025783, 0.05484621, 0.06311127, 0.08143469, 0.09719902, 0.138109, 0.1845866, 0.3194916, 0.4599261, 0.8296511, 1.199218", \
                        "0.04427963, 0.05017541, 0.05532129, 0.06131853, 0.06669491, 0.07623617, 0.09702077, 0.1145944, 0.154416, 0.1964717, 0.3226596, 0.4599951, 0.8299038, 1.199438", \
                        "0.06111138, 0.06881677, 0.07553744, 0.08332242, 0.09029601, 0.1025071, 0.1285206, 0.1499129, 0.1964737, 0.2361245, 0.3456769, 0.4701871, 0.8299964, 1.199966", \
                        "0.07600796, 0.08516537, 0.09315583, 0.1024612, 0.1107466, 0.1252996, 0.1560131, 0.1808746, 0.2339469, 0.2782696, 0.3815342, 0.4949196, 0.8338532, 1.200001", \
                        "0.09179504, 0.1023514, 0.1115924, 0.1223602, 0.131991, 0.1488782, 0.1844328, 0.2130098, 0.273038, 0.3223811, 0.4307768, 0.5346411, 0.8514659, 1.202433", \
                        "0.1065989, 0.1183657, 0.1286978, 0.1407725, 0.1515683, 0.1705166, 0.2104224, 0.2424031, 0.3090246, 0.3630778, 0.4801402, 0.5816634, 0.878929, 1.214715", \
                        "0.1207472, 0.1335922, 0.1448676, 0.1580909, 0.1699429, 0.1907459, 0.2346379, 0.2697697, 0.3425731, 0.4011469, 0.5263652, 0.6322647, 0.9138743, 1.235832", \
                        "0.1343686, 0.148197, 0.1603391, 0.1746276, 0.1873956, 0.2099425, 0.2574869, 0.2955797, 0.3741865, 0.4370899, 0.5703449, 0.6817422, 0.9546375, 1.263358" \
                    );
                }
                receiver_capacitance1_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.001438889, 0.001457, 0.00147165, 0.001490519, 0.00150136, 0.001520179, 0.001546916, 0.001560612, 0.001576794, 0.001583657, 0.001590942, 0.001593822, 0.001600715, 0.001597899", \
                        "0.001527293, 0.001533511, 0.001538653, 0.001545077, 0.001550672, 0.001559599, 0.001575253, 0.00158523, 0.00159795, 0.001604143, 0.00161121, 0.001614096, 0.0016171, 0.001618272", \
                        "0.001587954, 0.001589483, 0.001590859, 0.001592467, 0.001593948, 0.001596639, 0.001602025, 0.001605547, 0.001611076, 0.001615398, 0.001620638, 0.00162318, 0.001626, 0.001627132", \
                        "0.001610474, 0.00161096, 0.00161143, 0.001612015, 0.001612554, 0.001613533, 0.001615611, 0.001617262, 0.001619528, 0.001620126, 0.001624303, 0.001626277, 0.001628715, 0.001629781", \
                        "0.001621495, 0.001621507, 0.001621579, 0.001621743, 0.001621928, 0.001622307, 0.001623151, 0.001624932, 0.001625047, 0.001625333, 0.001626191, 0.001627892, 0.001629941, 0.001632788", \
                        "0.001634051, 0.001633594, 0.001633254, 0.00163294, 0.001632715, 0.001632422, 0.001632114, 0.001632025, 0.001631936, 0.001631852, 0.001630696, 0.001629862, 0.001631448, 0.001632182", \
                        "0.001640282, 0.001639655, 0.001639152, 0.001638639, 0.001638233, 0.00163763, 0.001636797, 0.001636365, 0.001635764, 0.001635438, 0.001634283, 0.001633278, 0.00163225, 0.001632872", \
                        "0.00164768, 0.001646948, 0.00164633, 0.001645634, 0.001645048, 0.001644098, 0.001642549, 0.001641673, 0.001640449, 0.001639761, 0.001638514, 0.001637517, 0.00163554, 0.001633737", \
                        "0.001651672, 0.001650927, 0.001650281, 0.001649546, 0.001648914, 0.001647869, 0.001646021, 0.001644823, 0.00164309, 0.001642197, 0.001640844, 0.001639953, 0.001638056, 0.001636453", \
                        "0.001654505, 0.001653791, 0.001653157, 0.001652432, 0.001651794, 0.001650714, 0.001648736, 0.001647396, 0.001645365, 0.001645378, 0.001642528, 0.0016416, 0.001639807, 0.001638505", \
                        "0.001656365, 0.001655693, 0.001655088, 0.001654389, 0.001653767, 0.001652698, 0.001650669, 0.00164981, 0.001647031, 0.001645717, 0.001643875, 0.001642816, 0.001640996, 0.001639831", \
                        "0.001657687, 0.001657056, 0.001656483, 0.001655816, 0.001655216, 0.001654174, 0.001652581, 0.001650699, 0.001648348, 0.001646922, 0.001644933, 0.001645457, 0.001641914, 0.001641201", \
                        "0.001658678, 0.001658085, 0.001657542, 0.001656908, 0.001656332, 0.001655324, 0.00165332, 0.00165186, 0.001649431, 0.001647924, 0.001645812, 0.00164464, 0.00164275, 0.001644299" \
                    );
                }
                receiver_capacitance1_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.001581627, 0.001625864, 0.001660421, 0.001694873, 0.001721139, 0.001757474, 0.001804294, 0.001824963, 0.001846832, 0.001855302, 0.001863764, 0.001866959, 0.001874444, 0.001871335", \
                        "0.001698429, 0.00171907, 0.001737283, 0.001757456, 0.001773851, 0.001798093, 0.00183178, 0.001848693, 0.001868056, 0.001875816, 0.001883703, 0.001886711, 0.001889717, 0.001890857", \
                        "0.001818849, 0.001821319, 0.001824718, 0.001829707, 0.001834725, 0.001843856, 0.001860521, 0.001869954, 0.00188026, 0.001885609, 0.001892022, 0.001894573, 0.00189718, 0.001898184", \
                        "0.001884144, 0.001879611, 0.001876351, 0.001874546, 0.00187397, 0.001874635, 0.001879386, 0.001883685, 0.001889835, 0.001892074, 0.001895156, 0.001897201, 0.001899365, 0.001900218", \
                        "0.001921429, 0.001913229, 0.001907635, 0.00190256, 0.001899227, 0.001895478, 0.001893115, 0.001894237, 0.001896173, 0.00189742, 0.001897209, 0.001898747, 0.001900482, 0.001903438", \
                        "0.001972537, 0.001961809, 0.001953517, 0.001944905, 0.001938574, 0.001928609, 0.001915656, 0.001910524, 0.001908072, 0.001905613, 0.001904052, 0.001902424, 0.001902089, 0.001902464", \
                        "0.002002398, 0.001989522, 0.001980397, 0.001971207, 0.001963896, 0.001952646, 0.001935143, 0.00192604, 0.001915888, 0.001912028, 0.00190849, 0.001906743, 0.001903406, 0.001903424", \
                        "0.002055496, 0.002033729, 0.002019488, 0.002006625, 0.00199756, 0.001984629, 0.001964511, 0.001952143, 0.001934853, 0.00192672, 0.001917832, 0.001914165, 0.001909085, 0.001905711", \
                        "0.002100823, 0.002070954, 0.002051376, 0.002033823, 0.002021527, 0.002005129, 0.001982304, 0.001969196, 0.001949899, 0.00193842, 0.001925675, 0.001920267, 0.001913761, 0.001910196", \
                        "0.002146727, 0.002109171, 0.002084264, 0.002061792, 0.002046032, 0.002025163, 0.001997443, 0.001983052, 0.001961792, 0.001949513, 0.001933502, 0.001926263, 0.00191792, 0.001913924", \
                        "0.002187003, 0.002143517, 0.002114147, 0.002087377, 0.002068487, 0.002043403, 0.002010402, 0.00199404, 0.001971588, 0.001958594, 0.001940407, 0.001931676, 0.001921572, 0.001917024", \
                        "0.002222598, 0.002174625, 0.002141583, 0.002111098, 0.002089413, 0.002060452, 0.002022297, 0.0020037, 0.001979554, 0.001966141, 0.001946569, 0.001936638, 0.001924941, 0.001919738", \
                        "0.002254092, 0.002202901, 0.002166905, 0.002133242, 0.002109076, 0.002076571, 0.002033511, 0.002012628, 0.00198639, 0.001972544, 0.001952084, 0.001941219, 0.001928078, 0.001924917" \
                    );
                }
                receiver_capacitance2_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.001866849, 0.001852051, 0.00184164, 0.001831795, 0.001824388, 0.001814503, 0.001801136, 0.001794171, 0.001785871, 0.001782331, 0.001778661, 0.001777224, 0.001775878, 0.001775184", \
                        "0.001949997, 0.001914162, 0.001891077, 0.001870475, 0.001856044, 0.001836972, 0.001811815, 0.00179991, 0.001786365, 0.001780263, 0.001773571, 0.001770914, 0.001768189, 0.001767137", \
                        "0.002159705, 0.002078151, 0.002025565, 0.001978594, 0.001946207, 0.001904411, 0.001852133, 0.001828324, 0.001801322, 0.001789855, 0.00177769, 0.0017726, 0.001767289, 0.001765226", \
                        "0.002371298, 0.002279337, 0.002186446, 0.002103821, 0.002052979, 0.001987208, 0.001903545, 0.001865402, 0.001822512, 0.001804714, 0.00178547, 0.001777811, 0.001769736, 0.001766542", \
                        "0.002439995, 0.002403618, 0.002345227, 0.002250883, 0.002165181, 0.002067122, 0.001955116, 0.001903136, 0.001844576, 0.001820127, 0.001794157, 0.001783689, 0.001772887, 0.001768607", \
                        "0.002458548, 0.002456744, 0.00245059, 0.002431082, 0.00239536, 0.002285915, 0.00206893, 0.001988529, 0.001895804, 0.001856525, 0.001814733, 0.001798087, 0.001780676, 0.001773909", \
                        "0.002458338, 0.002458751, 0.002458656, 0.002456609, 0.002450114, 0.002414414, 0.002205032, 0.002069893, 0.001945978, 0.001892777, 0.001835456, 0.00181256, 0.001788825, 0.001779486", \
                        "0.002456487, 0.002457148, 0.002457692, 0.002458295, 0.002458719, 0.002458251, 0.002421606, 0.002303642, 0.002055558, 0.001973463, 0.001882972, 0.001846028, 0.001807636, 0.001792677", \
                        "0.00245486, 0.00245555, 0.002456136, 0.002456813, 0.002457385, 0.002458276, 0.002455705, 0.002424463, 0.002185144, 0.00204981, 0.001929225, 0.001879114, 0.001826387, 0.001805726", \
                        "0.002453499, 0.002454166, 0.002454751, 0.002455432, 0.002456024, 0.002457011, 0.002458518, 0.002454431, 0.002338432, 0.002149136, 0.001980559, 0.001916414, 0.001847887, 0.001820712", \
                        "0.002452528, 0.002453156, 0.002453716, 0.002454377, 0.002454961, 0.002455953, 0.002457807, 0.002458299, 0.002415792, 0.00227039, 0.002029822, 0.001952648, 0.001869161, 0.001835684", \
                        "0.002451819, 0.00245241, 0.002452941, 0.002453575, 0.00245414, 0.002455113, 0.002457002, 0.002458202, 0.00244513, 0.002360396, 0.002079293, 0.001987798, 0.001890144, 0.001850575", \
                        "0.002451252, 0.002451806, 0.002452308, 0.00245291, 0.002453454, 0.0024544, 0.002456276, 0.002457591, 0.00245485, 0.00241163, 0.002137244, 0.002022019, 0.001910758, 0.001865296" \
                    );
                }
                receiver_capacitance2_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.001676132, 0.001627967, 0.001593213, 0.001560168, 0.001536025, 0.001503897, 0.001463914, 0.001446793, 0.001429135, 0.001422454, 0.001415891, 0.001413446, 0.00141117, 0.001410128", \
                        "0.001815637, 0.001733214, 0.001678129, 0.001627623, 0.00159173, 0.001544078, 0.001483774, 0.001456559, 0.00142711, 0.001415505, 0.001403772, 0.001399303, 0.001394829, 0.00139313", \
                        "0.002187127, 0.002095295, 0.001980191, 0.001842921, 0.001758293, 0.00166843, 0.001559673, 0.001510656, 0.001456839, 0.001434621, 0.001411375, 0.001402329, 0.001393163, 0.001389649", \
                        "0.002198931, 0.002195766, 0.002177896, 0.002127383, 0.002050634, 0.001873374, 0.001655127, 0.001579768, 0.001496472, 0.001462483, 0.001426685, 0.001412413, 0.001397867, 0.001392268", \
                        "0.002171422, 0.002179061, 0.002182467, 0.002178517, 0.002160898, 0.00207885, 0.001773669, 0.001650537, 0.001537509, 0.001491238, 0.001443111, 0.001423671, 0.00140378, 0.001396154", \
                        "0.002128166, 0.002138836, 0.002147065, 0.002155534, 0.002161691, 0.002166105, 0.002084221, 0.001892603, 0.001633358, 0.00155869, 0.0014808, 0.001450282, 0.001418519, 0.001406087", \
                        "0.002101655, 0.002114487, 0.002123569, 0.002132706, 0.002139958, 0.002150901, 0.002153372, 0.002084679, 0.001750217, 0.001626375, 0.001519065, 0.001476681, 0.001433567, 0.00141647", \
                        "0.002051914, 0.002073649, 0.002087856, 0.002100681, 0.002109823, 0.00212256, 0.002142407, 0.00215132, 0.002063338, 0.001846573, 0.001605246, 0.001537043, 0.001467268, 0.001440431", \
                        "0.002008043, 0.002037883, 0.00205743, 0.00207495, 0.002087215, 0.002103545, 0.002126244, 0.002139127, 0.002142099, 0.002053991, 0.001701257, 0.001597008, 0.001500714, 0.001463501", \
                        "0.001963089, 0.002000576, 0.002025458, 0.002047901, 0.002063632, 0.002084443, 0.002112058, 0.002126343, 0.002145737, 0.002133375, 0.001873387, 0.001670016, 0.001539293, 0.001490277", \
                        "0.001923319, 0.001966781, 0.001996126, 0.00202287, 0.002041734, 0.002066765, 0.002099673, 0.00211594, 0.002138068, 0.002145804, 0.002015771, 0.001774853, 0.001577753, 0.001517014", \
                        "0.001888109, 0.001936058, 0.001969077, 0.001999537, 0.002021198, 0.00205011, 0.002088179, 0.00210669, 0.002130664, 0.002142941, 0.002093708, 0.00189915, 0.001616507, 0.001543712", \
                        "0.001856877, 0.001908043, 0.001944018, 0.001977657, 0.0020018, 0.002034257, 0.002077237, 0.00209804, 0.002124129, 0.002137647, 0.002128443, 0.001998274, 0.001657257, 0.001570318" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_13x14_nand2_1") {
                    values ( \
                        "0.01398527, 0.01827754, 0.02256734, 0.02820773, 0.0338478, 0.04512483, 0.07481796, 0.1045097, 0.182685, 0.260858, 0.4666958, 0.6725314, 1.214521, 1.756502", \
                        "0.01399632, 0.01827778, 0.02256733, 0.02821255, 0.03385613, 0.04515163, 0.07486051, 0.1045472, 0.1827192, 0.2608942, 0.46673, 0.6725656, 1.214555, 1.756536", \
                        "0.01938312, 0.02219345, 0.0254088, 0.03002354, 0.03494763, 0.04537745, 0.07487089, 0.1045836, 0.1828052, 0.2609837, 0.4668156, 0.6726465, 1.214633, 1.756614", \
                        "0.0260772, 0.02967498, 0.03272097, 0.03629438, 0.0403051, 0.0491887, 0.07569578, 0.1045955, 0.1828494, 0.2610914, 0.4669052, 0.672747, 1.214728, 1.756704", \
                        "0.03173445, 0.03585716, 0.03952884, 0.04393627, 0.04771484, 0.05529542, 0.07918143, 0.1059728, 0.1828521, 0.2611043, 0.4670271, 0.6728459, 1.214827, 1.756801", \
                        "0.04320295, 0.04853759, 0.05317809, 0.05863951, 0.06358, 0.07241332, 0.09263845, 0.1155741, 0.1850778, 0.2610864, 0.4671415, 0.6730447, 1.215057, 1.757027", \
                        "0.05301795, 0.05952563, 0.06514051, 0.07163542, 0.07744152, 0.08769622, 0.1100172, 0.1299778, 0.1929151, 0.2641107, 0.4671543, 0.6730732, 1.215303, 1.757234", \
                        "0.07190266, 0.08073182, 0.08835891, 0.09714238, 0.1048785, 0.1183067, 0.1464668, 0.1694688, 0.2231674, 0.284682, 0.4705973, 0.6732186, 1.215504, 1.757854", \
                        "0.08790684, 0.09857218, 0.1078834, 0.1186316, 0.1281197, 0.1445533, 0.1783418, 0.2052305, 0.2624233, 0.3163979, 0.4862844, 0.6773375, 1.215612, 1.757971", \
                        "0.1044313, 0.1167695, 0.1276405, 0.1403722, 0.1516306, 0.1711456, 0.2111705, 0.2424866, 0.3073, 0.360675, 0.514676, 0.6933241, 1.21566, 1.75801", \
                        "0.1197294, 0.1334235, 0.1456363, 0.159963, 0.1727754, 0.1950839, 0.2408526, 0.2764115, 0.3488276, 0.4071415, 0.5506238, 0.7181559, 1.21925, 1.758062", \
                        "0.134222, 0.1490729, 0.162371, 0.178104, 0.1922666, 0.2170016, 0.2681081, 0.3078122, 0.3876457, 0.4507909, 0.5919495, 0.7492767, 1.230126, 1.758034", \
                        "0.1481825, 0.1639969, 0.17825, 0.1952143, 0.2105463, 0.2374958, 0.2935569, 0.3371057, 0.424234, 0.492301, 0.636811, 0.7851942, 1.247314, 1.761633" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=1 rise; largest receiver capacitance there: rise A=1, fall A=1 */
                cell_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.01948001, 0.02191023, 0.02425952, 0.02728073, 0.03025755, 0.03614044, 0.05144191, 0.06665287, 0.1065976, 0.1464982, 0.251514, 0.356511, 0.632962, 0.9094017", \
                        "0.02329177, 0.0257615, 0.02815413, 0.03123208, 0.03425552, 0.04020569, 0.05559562, 0.07085933, 0.1108711, 0.1507996, 0.2558459, 0.3608547, 0.6373178, 0.913762", \
                        "0.02995061, 0.03304052, 0.03589458, 0.03941238, 0.0427416, 0.04893668, 0.06448871, 0.0798288, 0.1199002, 0.1598775, 0.2649901, 0.3700256, 0.646518, 0.922973", \
                        "0.0351032, 0.03896311, 0.04245221, 0.04665458, 0.05054588, 0.05772125, 0.07455942, 0.090026, 0.1302488, 0.1702386, 0.2753702, 0.3804444, 0.6569737, 0.9334436", \
                        "0.0386416, 0.0432516, 0.04738746, 0.05232064, 0.05683028, 0.06499197, 0.08353965, 0.1000825, 0.1405341, 0.1806057, 0.2857164, 0.3908267, 0.6674005, 0.9438818", \
                        "0.04331264, 0.04945881, 0.05493981, 0.0614309, 0.06731308, 0.07778767, 0.1005954, 0.1198559, 0.1639273, 0.2043483, 0.3097331, 0.4147785, 0.6913651, 0.9678997", \
                        "0.04514204, 0.05263015, 0.05929096, 0.06715741, 0.07426247, 0.08685176, 0.1138868, 0.136109, 0.1849099, 0.2277515, 0.3336163, 0.4388251, 0.7152782, 0.9918899", \
                        "0.04365381, 0.05379973, 0.0627939, 0.0733826, 0.08291233, 0.09972501, 0.1354398, 0.1642436, 0.2246492, 0.2745697, 0.3881685, 0.4938927, 0.7707504, 1.047052", \
                        "0.03778891, 0.05018994, 0.06116839, 0.07407262, 0.08567098, 0.1060986, 0.1493077, 0.1839488, 0.2556149, 0.3131277, 0.4383761, 0.5484668, 0.8260789, 1.102675", \
                        "0.02806138, 0.04272544, 0.05569011, 0.07092347, 0.08460792, 0.1086928, 0.1595502, 0.2001873, 0.2837405, 0.3498914, 0.4892564, 0.6076621, 0.8894965, 1.166528", \
                        "0.01642026, 0.03306002, 0.04777182, 0.0650614, 0.08059333, 0.1079345, 0.1656497, 0.2117212, 0.3061379, 0.3804267, 0.5341979, 0.6612009, 0.9525396, 1.230139", \
                        "0.003564509, 0.02194346, 0.03821434, 0.0573439, 0.07453832, 0.1048213, 0.168772, 0.219824, 0.3242813, 0.4062225, 0.5741821, 0.7101043, 1.014605, 1.293493", \
                        "-0.01010454, 0.009805343, 0.02747641, 0.04828236, 0.06698437, 0.0999565, 0.1696598, 0.2253007, 0.3391358, 0.4282696, 0.6099436, 0.7550098, 1.073295, 1.356592" \
                    );
                }
                cell_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.02829504, 0.03158337, 0.03480437, 0.03897514, 0.04309635, 0.05124347, 0.07241376, 0.0934199, 0.1484883, 0.2034377, 0.3479747, 0.4924431, 0.8727648, 1.253048", \
                        "0.0336441, 0.0369516, 0.04019554, 0.0443996, 0.04855271, 0.05675474, 0.07803983, 0.09912254, 0.1542932, 0.2092903, 0.3538808, 0.4983712, 0.8787171, 1.259009", \
                        "0.04723829, 0.05047414, 0.05367602, 0.05784903, 0.06198724, 0.07019169, 0.09151218, 0.1126281, 0.1678781, 0.2229508, 0.3676408, 0.5121748, 0.8925691, 1.27288", \
                        "0.06188002, 0.06585405, 0.06950754, 0.0739284, 0.07801417, 0.08615498, 0.1074102, 0.1285214, 0.1837663, 0.2387919, 0.383553, 0.5281287, 0.9085688, 1.2889", \
                        "0.0742442, 0.07899571, 0.08334549, 0.08861965, 0.09349594, 0.1023419, 0.1235087, 0.1446345, 0.1998045, 0.254835, 0.3995075, 0.5441041, 0.9245793, 1.304922", \
                        "0.09818519, 0.1044655, 0.1102042, 0.1171497, 0.1235555, 0.1351252, 0.1605352, 0.1819346, 0.2370128, 0.2920121, 0.4365571, 0.5809929, 0.9615304, 1.341898", \
                        "0.1184077, 0.1259657, 0.1329029, 0.1413047, 0.1490193, 0.1629418, 0.1934087, 0.2185115, 0.2744576, 0.329381, 0.4738661, 0.6182498, 0.9985043, 1.378897", \
                        "0.1576948, 0.1676715, 0.1768572, 0.1879947, 0.1982647, 0.216805, 0.257214, 0.2903198, 0.3595774, 0.4159428, 0.5601445, 0.704405, 1.084363, 1.464279", \
                        "0.1914014, 0.2033045, 0.2143035, 0.2276623, 0.2400116, 0.2623491, 0.3111891, 0.3511595, 0.4343937, 0.50058, 0.6467486, 0.7908595, 1.170628, 1.550439", \
                        "0.2264776, 0.2402036, 0.252916, 0.2684237, 0.2827881, 0.3088926, 0.3661065, 0.4130384, 0.5106448, 0.5878773, 0.7468123, 0.8906983, 1.27015, 1.649847", \
                        "0.2589814, 0.2742561, 0.2884211, 0.3057553, 0.3218669, 0.3511833, 0.4157848, 0.4688972, 0.5795189, 0.6668467, 0.8450476, 0.9907454, 1.369823, 1.749447", \
                        "0.2897313, 0.3063505, 0.3218377, 0.3407671, 0.3583845, 0.3905318, 0.4617371, 0.5204671, 0.6429814, 0.7396689, 0.9363483, 1.090922, 1.469673, 1.849048", \
                        "0.319217, 0.337013, 0.3536389, 0.3740143, 0.3930217, 0.4277102, 0.5048799, 0.5687366, 0.7023056, 0.8077617, 1.02181, 1.189228, 1.569634, 1.948775" \
                    );
                }
                fall_transition ("del_13x14_nand2_1") {
                    values ( \
                        "0.0103945, 0.01332223, 0.01625293, 0.02010686, 0.02395559, 0.03165402, 0.05191371, 0.07216383, 0.1254816, 0.178795, 0.3191714, 0.4595457, 0.8291669, 1.198782", \
                        "0.01066192, 0.01344131, 0.01630563, 0.0201313, 0.02396819, 0.03167025, 0.05194142, 0.0721946, 0.1255104, 0.1788249, 0.3191998, 0.4595744, 0.8291943, 1.198809", \
                        "0.01414022, 0.01672588, 0.01921866, 0.02244971, 0.02584201, 0.03289383, 0.05226197, 0.07223543, 0.125598, 0.1789095, 0.3192751, 0.4596453, 0.829261, 1.198872", \
                        "0.01836865, 0.02108826, 0.02372196, 0.02709866, 0.03043232, 0.03691435, 0.05468947, 0.07363043, 0.125639, 0.1789418, 0.3193545, 0.4597339, 0.8293363, 1.198947", \
                        "0.02249589, 0.02544327, 0.02823977, 0.03177055, 0.03518574, 0.04182341, 0.0587529, 0.07652696, 0.1267788, 0.1790703, 0.3194853, 0.4598298, 0.8294119, 1.19903", \
                        "0.03127456, 0.0347976, 0.03806249, 0.04208511, 0.04589704, 0.05305626, 0.07054146, 0.08735442, 0.1330632, 0.1825596, 0.3195728, 0.4600078, 0.8296363, 1.199239", \
                        "0.0393074, 0.04334573, 0.04706523, 0.05161585, 0.05585549, 0.06370515, 0.08223718, 0.09941991, 0.1431452, 0.1895625, 0.3218763, 0.4601159, 0.8298117, 1.199456", \
                        "0.05615903, 0.06117485, 0.06578225, 0.07137865, 0.07655449, 0.08601589, 0.1074775, 0.1263702, 0.1716159, 0.2149595, 0.335643, 0.4668887, 0.8298726, 1.200013", \
                        "0.07166675, 0.07740162, 0.08272937, 0.08919863, 0.09517997, 0.1060759, 0.1304094, 0.1513363, 0.1994739, 0.2438021, 0.3580969, 0.4817669, 0.8334509, 1.200027", \
                        "0.08845488, 0.09486103, 0.1008379, 0.1081427, 0.1149511, 0.1272917, 0.1547187, 0.1779885, 0.2300492, 0.276341, 0.3907806, 0.5064679, 0.8442988, 1.202795", \
                        "0.1043245, 0.1112968, 0.1178375, 0.1258927, 0.133399, 0.1470583, 0.1773576, 0.2028077, 0.2589466, 0.3076442, 0.4243953, 0.5372115, 0.8610503, 1.210785", \
                        "0.1194401, 0.1268823, 0.1339533, 0.1426772, 0.1508326, 0.1657014, 0.1986977, 0.226236, 0.2863573, 0.3376162, 0.4576184, 0.5711759, 0.8823792, 1.223703", \
                        "0.1338043, 0.1417316, 0.1493182, 0.1586524, 0.1674365, 0.183436, 0.2189375, 0.248578, 0.3125535, 0.3664554, 0.490203, 0.6049934, 0.9079908, 1.240379" \
                    );
                }
                receiver_capacitance1_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.001560761, 0.001565284, 0.00156907, 0.001575355, 0.001576096, 0.001580601, 0.001587145, 0.001590458, 0.001594423, 0.001596137, 0.001597986, 0.001598726, 0.001603442, 0.001599785", \
                        "0.001594241, 0.001596222, 0.001597828, 0.001599562, 0.001600922, 0.001602756, 0.001607118, 0.00161018, 0.001614165, 0.001616002, 0.001618062, 0.001618911, 0.001619799, 0.001620147", \
                        "0.001617837, 0.001618514, 0.001619107, 0.001619744, 0.001620268, 0.001621159, 0.001622439, 0.001622706, 0.001623483, 0.001625019, 0.001626888, 0.001627706, 0.001628592, 0.001628948", \
                        "0.00162755, 0.0016278, 0.001628027, 0.001628297, 0.001628531, 0.001628941, 0.001629554, 0.001629799, 0.001629121, 0.001628089, 0.001629647, 0.001630375, 0.001631197, 0.001631537", \
                        "0.001632644, 0.0016327, 0.001632762, 0.001632863, 0.001632961, 0.001633141, 0.001633395, 0.001634641, 0.00163298, 0.001631921, 0.001630935, 0.001631572, 0.001632321, 0.001634491", \
                        "0.001638939, 0.001638762, 0.001638618, 0.001638481, 0.001638375, 0.001638218, 0.001637995, 0.001637842, 0.001637308, 0.001636686, 0.001634468, 0.001632899, 0.001633486, 0.001633755", \
                        "0.001642335, 0.001642056, 0.001642326, 0.001641569, 0.00164136, 0.001641029, 0.001640541, 0.00164098, 0.001639615, 0.001639083, 0.00163731, 0.001635858, 0.001634049, 0.001634269", \
                        "0.001646836, 0.00164644, 0.001646092, 0.001645697, 0.001645346, 0.001644772, 0.00164386, 0.001643287, 0.001642398, 0.001641816, 0.001640504, 0.001639316, 0.001636948, 0.00163487", \
                        "0.001649537, 0.00164912, 0.001648745, 0.001648312, 0.001647928, 0.001647657, 0.001646065, 0.001645247, 0.001644027, 0.001643367, 0.001642165, 0.001641237, 0.001639179, 0.001637393", \
                        "0.001651557, 0.001651147, 0.001650771, 0.001650332, 0.001649936, 0.001649246, 0.001647932, 0.001647004, 0.001645553, 0.00164576, 0.001643323, 0.001642474, 0.001640668, 0.001639268", \
                        "0.001652929, 0.001652535, 0.001652171, 0.00165174, 0.001651346, 0.001650652, 0.001649295, 0.001648309, 0.001646712, 0.001645724, 0.001644277, 0.001643373, 0.001641644, 0.001640442", \
                        "0.001653929, 0.001653553, 0.001653204, 0.001652786, 0.001652402, 0.001651717, 0.00165035, 0.001649333, 0.001647642, 0.001646573, 0.001645039, 0.001645648, 0.00164239, 0.001641683", \
                        "0.001654693, 0.001654336, 0.001654002, 0.00165394, 0.001653227, 0.001652558, 0.001651199, 0.00165017, 0.001648415, 0.001647287, 0.001645679, 0.001644744, 0.001643081, 0.001644664" \
                    );
                }
                receiver_capacitance1_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.001663966, 0.001693116, 0.001715211, 0.001736621, 0.001752747, 0.001774663, 0.001802012, 0.001813765, 0.001825988, 0.001830664, 0.001835304, 0.001837048, 0.001843028, 0.001839428", \
                        "0.001740979, 0.001756351, 0.001770512, 0.001782967, 0.001793745, 0.001809119, 0.001829319, 0.001839332, 0.001850613, 0.001855052, 0.001859514, 0.001861202, 0.001862881, 0.001863515", \
                        "0.001826161, 0.001832785, 0.001838421, 0.001844716, 0.00185002, 0.001858374, 0.001871449, 0.001878074, 0.001884969, 0.001888518, 0.001892605, 0.001894199, 0.001895811, 0.001896427", \
                        "0.001879929, 0.001884296, 0.001887833, 0.001892075, 0.001894815, 0.001899856, 0.001908389, 0.001913263, 0.001919056, 0.001921132, 0.001923537, 0.001925043, 0.001926595, 0.001927197", \
                        "0.001917496, 0.001921052, 0.001923863, 0.001926814, 0.001929194, 0.001932878, 0.001939122, 0.001943245, 0.001947573, 0.00194947, 0.001949368, 0.001950803, 0.001952306, 0.001955718", \
                        "0.001971354, 0.001974767, 0.001977357, 0.00197997, 0.001981978, 0.001984898, 0.001989362, 0.00199189, 0.001995253, 0.001996476, 0.001996121, 0.001996066, 0.001994366, 0.00199491", \
                        "0.002013769, 0.002013395, 0.002013452, 0.002013774, 0.002014184, 0.002014999, 0.00201669, 0.002017827, 0.002019546, 0.00202034, 0.002019595, 0.002019856, 0.002019772, 0.002020255", \
                        "0.002082156, 0.002076196, 0.002071112, 0.002065689, 0.002061236, 0.002054695, 0.002045197, 0.002040538, 0.00203654, 0.00203371, 0.002032045, 0.002033437, 0.002027781, 0.002033682", \
                        "0.002103474, 0.002096707, 0.002092111, 0.002087547, 0.002083904, 0.002077641, 0.00206551, 0.002057821, 0.002047552, 0.002042846, 0.002037801, 0.002035531, 0.002032112, 0.002027637", \
                        "0.002122644, 0.002112262, 0.002105616, 0.002099697, 0.00209549, 0.002089552, 0.00207915, 0.002071398, 0.002058567, 0.002051778, 0.002043732, 0.002040234, 0.002035667, 0.002033459", \
                        "0.002140214, 0.00212628, 0.002117411, 0.002109634, 0.002104269, 0.002097171, 0.002086867, 0.002079975, 0.002067082, 0.002059161, 0.00204891, 0.002044267, 0.002038647, 0.002035627", \
                        "0.002156549, 0.002139393, 0.002128393, 0.002118776, 0.00211219, 0.002103626, 0.002092187, 0.002085629, 0.002073588, 0.002065282, 0.002053526, 0.002047914, 0.002041393, 0.002038196", \
                        "0.002172468, 0.002151842, 0.002138862, 0.002127419, 0.002119633, 0.002109573, 0.002096573, 0.002089804, 0.002078982, 0.002070348, 0.00205766, 0.002051247, 0.002043604, 0.00204271" \
                    );
                }
                receiver_capacitance2_fall ("del_13x14_nand2_1") {
                    values ( \
                        "0.00177559, 0.001774167, 0.001773313, 0.001772749, 0.001772311, 0.001772038, 0.001772117, 0.001772364, 0.001772836, 0.001773098, 0.001773419, 0.001773558, 0.001773836, 0.001773768", \
                        "0.00182659, 0.001817862, 0.00181134, 0.001804858, 0.001799974, 0.001793169, 0.00178342, 0.001778615, 0.001772999, 0.001770618, 0.001768085, 0.001767081, 0.001766052, 0.001765656", \
                        "0.001948154, 0.001924392, 0.001905982, 0.00188724, 0.001872798, 0.001851947, 0.001822014, 0.001807017, 0.001788879, 0.001780893, 0.001772232, 0.001768742, 0.001765125, 0.001763712", \
                        "0.002089092, 0.00203042, 0.002002015, 0.001975081, 0.001953247, 0.001919643, 0.00186854, 0.001842038, 0.001809979, 0.001795946, 0.001780404, 0.00177412, 0.001767603, 0.001765059", \
                        "0.002239474, 0.002176586, 0.002109363, 0.002046845, 0.002016682, 0.001979395, 0.001913827, 0.001876875, 0.001831375, 0.001811304, 0.00178922, 0.001780172, 0.001770775, 0.001767138", \
                        "0.002310958, 0.002304352, 0.002290502, 0.002258167, 0.002211607, 0.002107879, 0.002000773, 0.001952962, 0.001880416, 0.001846845, 0.00180979, 0.001794704, 0.001778735, 0.001772486", \
                        "0.002318571, 0.002317937, 0.002316323, 0.002311005, 0.002299574, 0.002252537, 0.002073749, 0.002010433, 0.001927574, 0.001881944, 0.001830343, 0.001809171, 0.001786962, 0.001778157", \
                        "0.002323432, 0.002323641, 0.002323774, 0.002323841, 0.002323686, 0.002321523, 0.00227731, 0.002167555, 0.002013501, 0.001958274, 0.001877114, 0.001842427, 0.001805825, 0.001791438", \
                        "0.002325241, 0.002325558, 0.00232582, 0.002326109, 0.002326333, 0.002326554, 0.002321392, 0.002287561, 0.002089554, 0.002015557, 0.001922297, 0.001875161, 0.001824553, 0.001804519", \
                        "0.002326447, 0.002326791, 0.002327101, 0.002327452, 0.002327757, 0.002328237, 0.002328498, 0.002322801, 0.002215051, 0.002072546, 0.00197111, 0.001911919, 0.001845986, 0.00181951", \
                        "0.002327301, 0.00232765, 0.002327963, 0.00232833, 0.002328661, 0.002329212, 0.002330123, 0.002329657, 0.002287483, 0.002163895, 0.002010144, 0.001947329, 0.001867162, 0.001834472", \
                        "0.002328004, 0.002328342, 0.00232865, 0.002329016, 0.002329351, 0.002329926, 0.002330995, 0.002331483, 0.002317175, 0.002241384, 0.00203882, 0.001980474, 0.001888026, 0.001849338", \
                        "0.002328577, 0.002328901, 0.002329202, 0.00232956, 0.002329888, 0.002330466, 0.002331596, 0.002332308, 0.00232819, 0.002288098, 0.0020735, 0.002008178, 0.001908483, 0.001864032" \
                    );
                }
                receiver_capacitance2_rise ("del_13x14_nand2_1") {
                    values ( \
                        "0.001920415, 0.00190724, 0.001893931, 0.001879093, 0.001867358, 0.001851242, 0.001830694, 0.001821868, 0.001812804, 0.001809392, 0.001806047, 0.001804801, 0.001803694, 0.001803106", \
                        "0.002011214, 0.001984054, 0.00196423, 0.001944854, 0.001930421, 0.001910538, 0.001884296, 0.001872397, 0.001859827, 0.001854924, 0.001850015, 0.001848161, 0.001846319, 0.001845623", \
                        "0.002151766, 0.002100185, 0.002050267, 0.00200431, 0.001977153, 0.001942852, 0.001899279, 0.00187911, 0.001855997, 0.001846595, 0.001837063, 0.001833361, 0.001829613, 0.001828174", \
                        "0.002153166, 0.00214319, 0.002128623, 0.002101189, 0.002066559, 0.001995651, 0.001912217, 0.001881371, 0.001846861, 0.001832175, 0.001816983, 0.001811131, 0.001805169, 0.001802872", \
                        "0.002120037, 0.002115997, 0.002111803, 0.002104398, 0.002093145, 0.002056748, 0.001937245, 0.001886385, 0.001839447, 0.001820058, 0.001799908, 0.001791903, 0.001783734, 0.001779951", \
                        "0.002068416, 0.002064964, 0.002062327, 0.002059615, 0.002057345, 0.002052371, 0.002016449, 0.001946027, 0.001836936, 0.001805733, 0.001774391, 0.001760782, 0.001749558, 0.001744455", \
                        "0.002026922, 0.002027266, 0.002027176, 0.002026818, 0.002026366, 0.002025387, 0.002018923, 0.001994109, 0.001870125, 0.001813171, 0.001769386, 0.001751136, 0.001731204, 0.00172419", \
                        "0.001959461, 0.0019654, 0.001970457, 0.001975856, 0.001980282, 0.001986766, 0.001996101, 0.001999743, 0.001975234, 0.001902418, 0.001796971, 0.001768567, 0.001741151, 0.001721923", \
                        "0.001938547, 0.001945294, 0.001949868, 0.001954409, 0.001958028, 0.001964243, 0.001976276, 0.001983836, 0.001989713, 0.001967232, 0.001839366, 0.001791872, 0.001753237, 0.001740546", \
                        "0.00191963, 0.001929993, 0.001936623, 0.001942522, 0.001946707, 0.001952604, 0.001962922, 0.001970589, 0.001982859, 0.001983567, 0.001907549, 0.001822608, 0.001767491, 0.001747929", \
                        "0.001902211, 0.001916129, 0.001924982, 0.001932741, 0.001938086, 0.001945148, 0.001955377, 0.001962195, 0.001974903, 0.001981529, 0.001951652, 0.001870036, 0.001781999, 0.001758279", \
                        "0.001885994, 0.001903135, 0.001914119, 0.001923719, 0.001930289, 0.001938819, 0.00195019, 0.001956679, 0.001968584, 0.001976546, 0.001971145, 0.001914538, 0.001797102, 0.001767926", \
                        "0.001870144, 0.001890755, 0.001903771, 0.001915148, 0.001922918, 0.001932948, 0.001945883, 0.001952587, 0.001963768, 0.001971763, 0.00197742, 0.001944884, 0.001814845, 0.001778022" \
                    );
                }
                related_pin : "B";
                rise_transition ("del_13x14_nand2_1") {
                    values ( \
                        "0.02061037, 0.02493619, 0.02924586, 0.03491643, 0.04058377, 0.05190129, 0.08168074, 0.1114336, 0.189722, 0.2679712, 0.4739341, 0.6798484, 1.221962, 1.764018", \
                        "0.02060662, 0.02493718, 0.02925589, 0.03493629, 0.04060582, 0.05193996, 0.08171853, 0.1114704, 0.1897589, 0.2680048, 0.473969, 0.6798825, 1.221996, 1.764051", \
                        "0.02263678, 0.02637992, 0.03023558, 0.03547012, 0.04082923, 0.05194094, 0.08174352, 0.1115321, 0.1898449, 0.2680986, 0.4740529, 0.6799632, 1.222074, 1.764129", \
                        "0.02896048, 0.03202191, 0.03526169, 0.03974807, 0.04443076, 0.0542608, 0.08205652, 0.1115308, 0.1898913, 0.2682157, 0.4741475, 0.6800608, 1.22217, 1.764222", \
                        "0.0347638, 0.03862779, 0.04217514, 0.04617059, 0.05028416, 0.05907687, 0.08464227, 0.1122873, 0.1898983, 0.2681942, 0.4742683, 0.6801551, 1.222266, 1.764318", \
                        "0.0467687, 0.05163504, 0.05599843, 0.06124207, 0.06606433, 0.07478451, 0.09622586, 0.1204347, 0.1915373, 0.2682337, 0.4743353, 0.6804311, 1.222491, 1.76453", \
                        "0.05732249, 0.06317496, 0.0683488, 0.07450561, 0.08010737, 0.09013288, 0.112199, 0.1335149, 0.1984954, 0.2706363, 0.4743351, 0.6804688, 1.222716, 1.764771", \
                        "0.07799736, 0.08582472, 0.09276572, 0.1009228, 0.1082496, 0.1211666, 0.1488444, 0.1717768, 0.2269164, 0.289838, 0.4774615, 0.6805223, 1.222949, 1.765346", \
                        "0.09529945, 0.1049292, 0.113433, 0.1234327, 0.1323411, 0.1480171, 0.1810298, 0.2076477, 0.2647063, 0.3202961, 0.4923411, 0.6842187, 1.223034, 1.765452", \
                        "0.1126986, 0.1241192, 0.1342302, 0.1460957, 0.1567597, 0.1753559, 0.2142262, 0.2450955, 0.3096645, 0.3632597, 0.5198674, 0.6996384, 1.223043, 1.765405", \
                        "0.1283007, 0.1412877, 0.1528273, 0.1664094, 0.1785837, 0.1999454, 0.2443447, 0.2793439, 0.3512411, 0.4093843, 0.5549316, 0.7237191, 1.226321, 1.765621", \
                        "0.1426781, 0.1570594, 0.1698621, 0.1849671, 0.1985755, 0.2224366, 0.2720168, 0.3110095, 0.3901732, 0.4532645, 0.5953709, 0.7542795, 1.237198, 1.765677", \
                        "0.1561725, 0.1717664, 0.1857527, 0.2022773, 0.2171472, 0.2432781, 0.2978471, 0.3405875, 0.4269015, 0.4947507, 0.6397493, 0.7896144, 1.253903, 1.769037" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
