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
                        "0.1760417, 0.1815848, 0.1862714, 0.1964228, 0.2047544, 0.2226864, 0.2375808, 0.2999025, 0.4369677, 0.7841247", \
                        "0.1850841, 0.1906131, 0.1952872, 0.2054142, 0.2137172, 0.2315918, 0.246442, 0.3086626, 0.4457472, 0.7929069", \
                        "0.2117849, 0.2173111, 0.2219852, 0.2321036, 0.2403946, 0.2582351, 0.2731295, 0.3352299, 0.4720285, 0.8191925", \
                        "0.279913, 0.2854279, 0.2900893, 0.3001794, 0.3084466, 0.3262467, 0.3410576, 0.4032392, 0.5401142, 0.8868044", \
                        "0.420466, 0.4270532, 0.4325541, 0.4441733, 0.4533944, 0.4725885, 0.4881976, 0.5524749, 0.6901981, 1.036533", \
                        "0.5439934, 0.5517335, 0.5582251, 0.571906, 0.5826661, 0.6044666, 0.621477, 0.68837, 0.8285412, 1.176012", \
                        "0.64817, 0.6567583, 0.6639885, 0.6793053, 0.6913309, 0.7155554, 0.7341714, 0.8041364, 0.9455092, 1.294463" \
                    );
                }
                cell_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.06200224, 0.06651868, 0.07061516, 0.08074954, 0.09023554, 0.1134144, 0.135495, 0.2494158, 0.5489845, 1.341922", \
                        "0.06655709, 0.07106702, 0.075157, 0.08520051, 0.0946613, 0.1178177, 0.1399077, 0.2538662, 0.5534413, 1.346371", \
                        "0.0771174, 0.08161584, 0.08569183, 0.09552885, 0.1049342, 0.1280009, 0.150055, 0.2640867, 0.5637743, 1.356742", \
                        "0.09937966, 0.1039776, 0.1081194, 0.1179175, 0.1269175, 0.1496821, 0.1717769, 0.2857373, 0.5855313, 1.37862", \
                        "0.1297498, 0.1346256, 0.1389502, 0.1490921, 0.1583055, 0.1811359, 0.2033573, 0.3178867, 0.6174268, 1.410493", \
                        "0.160976, 0.1670789, 0.1722188, 0.1835167, 0.1932464, 0.2166478, 0.2392116, 0.3536558, 0.6540932, 1.446123", \
                        "0.171409, 0.1787524, 0.1848957, 0.1980247, 0.208744, 0.2335648, 0.2567999, 0.3711836, 0.6712599, 1.464209", \
                        "0.1692162, 0.1775446, 0.1845149, 0.199338, 0.211231, 0.2377545, 0.2619977, 0.3767988, 0.6763251, 1.469432" \
                    );
                }
                fall_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.02716193, 0.03019543, 0.03281627, 0.04062563, 0.04779294, 0.06386353, 0.07745296, 0.1386084, 0.2971434, 0.7415492", \
                        "0.02717874, 0.0302138, 0.03284258, 0.040658, 0.04782977, 0.06389997, 0.07748561, 0.1386494, 0.2971816, 0.7415753", \
                        "0.02718293, 0.03021684, 0.03283307, 0.04065962, 0.04783283, 0.06392451, 0.07753323, 0.1387758, 0.2972706, 0.7416371", \
                        "0.02718097, 0.03021468, 0.03284532, 0.04067229, 0.04786351, 0.06397744, 0.07755128, 0.1388375, 0.2975697, 0.7418009", \
                        "0.02721177, 0.03025815, 0.03329911, 0.04111435, 0.04827805, 0.06436788, 0.07795136, 0.1390471, 0.2975761, 0.7422577", \
                        "0.03698147, 0.04077942, 0.04415157, 0.0520367, 0.05916852, 0.075065, 0.0882419, 0.1468486, 0.3010198, 0.7427726", \
                        "0.04610805, 0.05032411, 0.0540752, 0.06281103, 0.07063396, 0.08799402, 0.1014323, 0.1575216, 0.308427, 0.7455374", \
                        "0.05336783, 0.05788866, 0.06193345, 0.07131258, 0.07973466, 0.09877283, 0.1132203, 0.1683155, 0.3138304, 0.7485839" \
                    );
                }
                receiver_capacitance1_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008231652, 0.0008233702, 0.0008235472, 0.0008238963, 0.0008241275, 0.0008244698, 0.0008246453, 0.0008249637, 0.0008251079, 0.0008251664", \
                        "0.0008523187, 0.0008520478, 0.0008518699, 0.0008514098, 0.0008511938, 0.0008513058, 0.0008513801, 0.0008515357, 0.0008516184, 0.0008516543", \
                        "0.000875108, 0.0008750117, 0.0008749108, 0.000874682, 0.0008744475, 0.0008739584, 0.0008734613, 0.0008719614, 0.0008719862, 0.0008720004", \
                        "0.0008947362, 0.0008946909, 0.0008946456, 0.000894552, 0.0008944582, 0.0008942571, 0.0008944483, 0.0008930834, 0.0008907384, 0.0008907402", \
                        "0.0009054835, 0.0009054624, 0.0009054412, 0.0009053955, 0.0009053506, 0.0009052573, 0.0009051655, 0.0009047447, 0.0009036667, 0.0009011177", \
                        "0.0009109616, 0.0009109529, 0.0009109442, 0.0009112, 0.0009111831, 0.0009111439, 0.0009108331, 0.0009106542, 0.000910187, 0.0009088451", \
                        "0.00091323, 0.0009132245, 0.0009132188, 0.0009132072, 0.0009131952, 0.0009131722, 0.0009131489, 0.0009130417, 0.0009127615, 0.0009119489", \
                        "0.0009144151, 0.0009144109, 0.0009144067, 0.0009143975, 0.0009143883, 0.0009143716, 0.0009143548, 0.0009142792, 0.0009144023, 0.0009138432" \
                    );
                }
                receiver_capacitance1_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008227125, 0.000822722, 0.0008227434, 0.0008228234, 0.0008229046, 0.0008230668, 0.0008231685, 0.0008233735, 0.0008234791, 0.0008235242", \
                        "0.0008502235, 0.0008500125, 0.0008497172, 0.0008491614, 0.0008485254, 0.0008479937, 0.00084804, 0.0008482068, 0.0008483331, 0.0008483958", \
                        "0.0008821683, 0.000882051, 0.0008819363, 0.0008816543, 0.0008813835, 0.0008807084, 0.0008800597, 0.0008790966, 0.0008791221, 0.0008791489", \
                        "0.0009211592, 0.0009211106, 0.0009210626, 0.0009209425, 0.0009208245, 0.0009205127, 0.0009206498, 0.0009186614, 0.0009177036, 0.0009176962", \
                        "0.0009562384, 0.0009562194, 0.000956199, 0.0009561487, 0.0009560961, 0.0009629497, 0.000955808, 0.0009551396, 0.0009532835, 0.000959258", \
                        "0.001003995, 0.001003986, 0.001003977, 0.001003954, 0.001003932, 0.001003872, 0.001003814, 0.001003489, 0.001002733, 0.001001589", \
                        "0.001032923, 0.001032917, 0.00103291, 0.001032891, 0.001032873, 0.001032833, 0.001032797, 0.001032577, 0.001032005, 0.00103052", \
                        "0.001057172, 0.001057165, 0.001057158, 0.001057142, 0.001057126, 0.001057091, 0.001057059, 0.001056884, 0.001056413, 0.001056396" \
                    );
                }
                receiver_capacitance2_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008260883, 0.000825811, 0.0008256005, 0.0008252444, 0.0008250444, 0.0008247956, 0.0008246875, 0.000824515, 0.0008244492, 0.0008244246", \
                        "0.0008123784, 0.0008123833, 0.000812321, 0.0008122936, 0.0008122294, 0.0008120207, 0.0008119151, 0.0008117453, 0.0008116773, 0.0008116519", \
                        "0.0008120502, 0.0008119995, 0.0008119552, 0.0008118547, 0.0008117913, 0.000811705, 0.0008117386, 0.000811985, 0.0008118373, 0.0008117772", \
                        "0.0008411216, 0.0008410544, 0.0008409953, 0.0008408546, 0.0008407419, 0.0008405193, 0.0008402487, 0.0008402496, 0.0008408149, 0.0008406801", \
                        "0.0009232542, 0.0009246607, 0.0009255416, 0.0009268972, 0.0009277104, 0.0009289639, 0.0009296157, 0.0009305941, 0.0009310593, 0.000931819", \
                        "0.001149183, 0.001148657, 0.001148058, 0.001145804, 0.00114484, 0.001140881, 0.00113825, 0.001168083, 0.001180159, 0.001184136", \
                        "0.001255019, 0.001255011, 0.001255001, 0.001254962, 0.001254905, 0.001254633, 0.001254167, 0.001245827, 0.001246323, 0.001252895", \
                        "0.00126046, 0.001260462, 0.001260464, 0.001260467, 0.001260469, 0.001260469, 0.001260463, 0.001260243, 0.001251762, 0.001256068" \
                    );
                }
                receiver_capacitance2_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008409908, 0.0008409167, 0.0008408325, 0.0008406135, 0.0008404348, 0.0008401354, 0.0008399745, 0.0008396989, 0.0008395797, 0.000839534", \
                        "0.0008701882, 0.0008701856, 0.000870267, 0.0008702898, 0.0008704053, 0.0008703507, 0.0008701338, 0.000869624, 0.0008693374, 0.0008692137", \
                        "0.0009516015, 0.000951424, 0.0009512831, 0.0009510195, 0.0009508539, 0.000950613, 0.00095048, 0.0009501225, 0.0009497919, 0.0009496304", \
                        "0.001139364, 0.001146787, 0.001151337, 0.001157626, 0.001160612, 0.001163911, 0.001165516, 0.001165291, 0.001164559, 0.001164853", \
                        "0.001217308, 0.001217081, 0.001216692, 0.001214407, 0.001210555, 0.001199922, 0.001211458, 0.001215063, 0.001216816, 0.001210576", \
                        "0.001173888, 0.00117389, 0.001173892, 0.001173897, 0.001173902, 0.001173901, 0.001173767, 0.001170548, 0.001172806, 0.001172219", \
                        "0.001145912, 0.001145912, 0.001145915, 0.001145922, 0.001145929, 0.001145941, 0.001145949, 0.001145681, 0.001145024, 0.001146015", \
                        "0.001122082, 0.001122085, 0.001122088, 0.001122095, 0.001122102, 0.001122118, 0.001122132, 0.001122173, 0.00112113, 0.001121693" \
                    );
                }
                related_pin : "A0";
                rise_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.01887593, 0.02309371, 0.02718393, 0.037833, 0.04848536, 0.07726673, 0.1067156, 0.2665516, 0.6929637, 1.822927", \
                        "0.01887884, 0.02310166, 0.0272021, 0.03787233, 0.04853505, 0.07732353, 0.1067674, 0.2665875, 0.692998, 1.822961", \
                        "0.0189032, 0.02313431, 0.02724722, 0.03792964, 0.04860455, 0.07740128, 0.1068446, 0.266669, 0.6930771, 1.82304", \
                        "0.02042929, 0.02456137, 0.02855277, 0.03895619, 0.04938727, 0.0778023, 0.1070154, 0.2667643, 0.6932638, 1.823221", \
                        "0.02511224, 0.02879938, 0.03248668, 0.04233698, 0.05241917, 0.08025403, 0.1092185, 0.2674492, 0.6935204, 1.823649", \
                        "0.0350245, 0.03891825, 0.04241242, 0.05111476, 0.0599226, 0.08506039, 0.1122884, 0.268852, 0.694744, 1.824432", \
                        "0.04329544, 0.04796682, 0.05196336, 0.06100364, 0.06928796, 0.09215389, 0.1173349, 0.269595, 0.6955425, 1.825218", \
                        "0.04980839, 0.05523913, 0.05978944, 0.06970369, 0.07819935, 0.09986238, 0.1233625, 0.2709557, 0.6956792, 1.826185" \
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
                        "0.1760516, 0.1815972, 0.186284, 0.1964394, 0.2047732, 0.2227093, 0.2376065, 0.2999384, 0.4370122, 0.7841713", \
                        "0.1851184, 0.190648, 0.1953269, 0.2054543, 0.2137584, 0.2316355, 0.2464866, 0.3087227, 0.445816, 0.7929777", \
                        "0.2118139, 0.2173413, 0.222018, 0.2321393, 0.2404322, 0.2582819, 0.2731773, 0.3352866, 0.4720942, 0.8192604", \
                        "0.2799234, 0.2854413, 0.2901029, 0.3001984, 0.3084651, 0.3262704, 0.3410868, 0.4032765, 0.5401476, 0.8868536", \
                        "0.4204817, 0.4270699, 0.432569, 0.4441911, 0.453413, 0.4726068, 0.4882189, 0.5524965, 0.6902271, 1.036578", \
                        "0.5440107, 0.5517523, 0.5582436, 0.5719275, 0.5826879, 0.604487, 0.6214972, 0.6883907, 0.8285641, 1.176045", \
                        "0.6481899, 0.6567744, 0.6640071, 0.6793207, 0.6913535, 0.7155785, 0.7341879, 0.804161, 0.9455358, 1.294493" \
                    );
                }
                cell_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.06219268, 0.06670349, 0.07079484, 0.08094576, 0.0904242, 0.1135918, 0.1356683, 0.2495893, 0.5491616, 1.3421", \
                        "0.06669955, 0.07120339, 0.07528877, 0.08535229, 0.0948034, 0.1179518, 0.1400378, 0.2539961, 0.5535744, 1.346505", \
                        "0.07720535, 0.08170029, 0.08577271, 0.09562917, 0.1050299, 0.1280882, 0.1501355, 0.2641667, 0.5638559, 1.356824", \
                        "0.09941173, 0.1040105, 0.1081518, 0.1179465, 0.1269428, 0.1497253, 0.1718152, 0.2857735, 0.5855662, 1.378655", \
                        "0.1297535, 0.1346296, 0.1389547, 0.1490974, 0.1583102, 0.1811365, 0.2033706, 0.3178999, 0.6174407, 1.410506", \
                        "0.160965, 0.1670683, 0.1722091, 0.1835101, 0.1932408, 0.2166545, 0.2392177, 0.3536606, 0.6540972, 1.446127", \
                        "0.1713988, 0.1787419, 0.1848877, 0.1980135, 0.2087323, 0.2335647, 0.2567987, 0.3711751, 0.6712596, 1.46421", \
                        "0.1692036, 0.1775334, 0.1845029, 0.1993233, 0.211218, 0.237749, 0.2619951, 0.3767933, 0.6763229, 1.469388" \
                    );
                }
                fall_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.02717713, 0.03021082, 0.03283162, 0.04062969, 0.04779792, 0.06387219, 0.07746257, 0.1386184, 0.2971507, 0.7415508", \
                        "0.02719834, 0.03023064, 0.03285437, 0.04066599, 0.04783351, 0.06390832, 0.07749534, 0.1386597, 0.2971892, 0.7415769", \
                        "0.02719042, 0.0302309, 0.03285996, 0.04066692, 0.04784346, 0.06393097, 0.07754732, 0.1387856, 0.297278, 0.7416387", \
                        "0.02719127, 0.03023495, 0.03285602, 0.04068421, 0.04786989, 0.06397589, 0.07756083, 0.1388254, 0.2975775, 0.7418026", \
                        "0.02722065, 0.03026814, 0.03329838, 0.04111334, 0.04827547, 0.06436171, 0.07796675, 0.1390574, 0.2976582, 0.7422595", \
                        "0.03698396, 0.0407792, 0.04414524, 0.0520427, 0.05916375, 0.07507054, 0.08824768, 0.1468427, 0.3010226, 0.7426747", \
                        "0.04610522, 0.05032423, 0.05407428, 0.0628106, 0.0706285, 0.08800044, 0.1014428, 0.1575331, 0.3084748, 0.7455236", \
                        "0.05336772, 0.05789544, 0.0619343, 0.07132274, 0.07972343, 0.09878293, 0.1131998, 0.1683493, 0.313919, 0.7485883" \
                    );
                }
                receiver_capacitance1_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008228228, 0.0008230279, 0.0008232049, 0.000823554, 0.000823785, 0.000824127, 0.0008243024, 0.0008246103, 0.0008247545, 0.000824813", \
                        "0.0008521564, 0.0008518801, 0.000851696, 0.0008512386, 0.0008510509, 0.000851163, 0.0008512372, 0.0008513928, 0.0008514755, 0.0008515113", \
                        "0.0008750494, 0.0008749505, 0.0008748468, 0.0008746068, 0.0008743677, 0.0008738736, 0.0008733768, 0.0008718949, 0.0008719197, 0.0008719339", \
                        "0.0008947052, 0.0008946763, 0.0008946085, 0.0008945155, 0.0008944224, 0.0008942237, 0.0008944258, 0.0008931351, 0.0008907112, 0.0008907129", \
                        "0.0009054698, 0.0009054477, 0.0009054256, 0.0009053814, 0.0009053382, 0.0009052434, 0.00090515, 0.0009047331, 0.000903648, 0.0009011055", \
                        "0.0009109596, 0.0009109508, 0.0009109423, 0.0009111973, 0.0009111799, 0.0009111382, 0.0009108288, 0.0009106469, 0.0009101827, 0.000908853", \
                        "0.0009132296, 0.000913224, 0.000913218, 0.000913206, 0.000913194, 0.0009131703, 0.0009131466, 0.0009130384, 0.0009127577, 0.0009119516", \
                        "0.0009144155, 0.0009144108, 0.0009144062, 0.0009143969, 0.0009143877, 0.0009143703, 0.0009143615, 0.0009142773, 0.0009143997, 0.0009138426" \
                    );
                }
                receiver_capacitance1_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008227971, 0.000822806, 0.0008228272, 0.000822907, 0.0008229884, 0.0008231512, 0.0008232533, 0.000823459, 0.000823565, 0.0008236103", \
                        "0.0008503831, 0.0008501618, 0.0008498776, 0.0008492917, 0.0008486407, 0.0008481843, 0.0008482224, 0.0008483674, 0.0008484921, 0.0008485548", \
                        "0.000882301, 0.0008821825, 0.0008820661, 0.0008817836, 0.0008815162, 0.0008808398, 0.0008801985, 0.0008792497, 0.000879275, 0.0008793018", \
                        "0.0009212019, 0.0009211538, 0.0009211061, 0.0009209845, 0.0009208645, 0.0009205539, 0.0009206966, 0.0009187233, 0.0009177672, 0.0009177597", \
                        "0.0009562405, 0.0009562208, 0.0009561998, 0.000956157, 0.0009560975, 0.0009629774, 0.0009560821, 0.0009551721, 0.0009532899, 0.0009592688", \
                        "0.001003986, 0.001003977, 0.001003968, 0.001003946, 0.001003924, 0.001003865, 0.001003807, 0.001003486, 0.001002728, 0.001001587", \
                        "0.00103295, 0.001032909, 0.001032951, 0.001032887, 0.00103287, 0.001032831, 0.001032793, 0.001032577, 0.001032003, 0.001030518", \
                        "0.001057166, 0.001057159, 0.001057151, 0.001057136, 0.00105712, 0.001057086, 0.001057064, 0.001056878, 0.001056409, 0.001056409" \
                    );
                }
                receiver_capacitance2_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008260095, 0.0008257304, 0.0008255186, 0.000825161, 0.0008249601, 0.0008247101, 0.0008246039, 0.0008244388, 0.000824373, 0.0008243484", \
                        "0.0008126483, 0.0008126529, 0.0008125864, 0.0008125537, 0.0008124861, 0.000812277, 0.0008121713, 0.0008120011, 0.0008119329, 0.0008119074", \
                        "0.0008123107, 0.0008122598, 0.0008122171, 0.0008121188, 0.0008120523, 0.0008119698, 0.0008119986, 0.0008122349, 0.000812087, 0.0008120268", \
                        "0.0008412777, 0.0008412116, 0.0008411528, 0.0008410115, 0.0008408981, 0.0008406734, 0.0008403995, 0.0008404043, 0.0008409626, 0.0008408278", \
                        "0.0009233246, 0.0009247343, 0.000925617, 0.0009269728, 0.000927785, 0.0009290389, 0.0009296911, 0.0009306708, 0.0009311311, 0.000931898", \
                        "0.001149109, 0.001148583, 0.001147984, 0.001145803, 0.001144839, 0.001140884, 0.001138192, 0.001168017, 0.00118009, 0.00118404", \
                        "0.00125501, 0.001255002, 0.001254992, 0.001254953, 0.001254895, 0.001254624, 0.001254157, 0.001245815, 0.001246318, 0.001252887", \
                        "0.001260459, 0.001260461, 0.001260463, 0.001260466, 0.001260468, 0.001260468, 0.001260462, 0.001260241, 0.001251763, 0.001256065" \
                    );
                }
                receiver_capacitance2_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.0008402881, 0.000840215, 0.0008401311, 0.0008399119, 0.0008397329, 0.0008394329, 0.0008392715, 0.0008389952, 0.0008388756, 0.0008388297", \
                        "0.0008682986, 0.0008682995, 0.0008683694, 0.0008684262, 0.0008685617, 0.0008684646, 0.0008682569, 0.0008677667, 0.000867482, 0.0008673585", \
                        "0.0009502098, 0.0009500332, 0.000949895, 0.0009496389, 0.0009494756, 0.0009492369, 0.000949114, 0.0009487596, 0.0009484282, 0.0009482663", \
                        "0.001139279, 0.001146692, 0.001151234, 0.001157503, 0.001160478, 0.001163769, 0.001165367, 0.001165124, 0.001164351, 0.001164643", \
                        "0.001217332, 0.001217106, 0.001216717, 0.001214418, 0.001210563, 0.001199911, 0.001211452, 0.00121505, 0.001216836, 0.001210596", \
                        "0.001173895, 0.001173897, 0.001173899, 0.001173904, 0.001173909, 0.001173907, 0.001173773, 0.001170552, 0.001172814, 0.001172232", \
                        "0.001145916, 0.001145919, 0.00114592, 0.001145925, 0.001145931, 0.001145943, 0.001145953, 0.001145679, 0.001145028, 0.001146037", \
                        "0.001122087, 0.00112209, 0.001122093, 0.0011221, 0.001122107, 0.001122123, 0.001122136, 0.001122179, 0.001121135, 0.001121669" \
                    );
                }
                related_pin : "A1";
                rise_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.01888329, 0.02308437, 0.02717222, 0.03781446, 0.04846428, 0.07724182, 0.1066935, 0.2665454, 0.6929627, 1.822927", \
                        "0.01888688, 0.02309377, 0.02719936, 0.0378564, 0.0485236, 0.07730031, 0.1067462, 0.2665817, 0.6929971, 1.822961", \
                        "0.01891634, 0.0231447, 0.02724798, 0.0379163, 0.04858483, 0.07737233, 0.1068327, 0.2666628, 0.6930761, 1.823039", \
                        "0.02044206, 0.02457656, 0.02856156, 0.03896008, 0.04938116, 0.07778275, 0.1069995, 0.2667647, 0.6932631, 1.823221", \
                        "0.02511845, 0.02880215, 0.03248804, 0.04233062, 0.05241871, 0.08025011, 0.1092102, 0.2674459, 0.6935197, 1.823649", \
                        "0.03504164, 0.03892815, 0.04241498, 0.05111638, 0.05992722, 0.08506278, 0.1122916, 0.2688462, 0.6947438, 1.824432", \
                        "0.04331327, 0.04796738, 0.05197325, 0.06100007, 0.06929139, 0.09215975, 0.1173227, 0.2695982, 0.695542, 1.825218", \
                        "0.04982245, 0.05522833, 0.05977993, 0.06971503, 0.0781796, 0.09986775, 0.1233696, 0.2709559, 0.6956788, 1.826199" \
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
                        "0.1843308, 0.1898635, 0.1945415, 0.2046742, 0.2129842, 0.2308829, 0.2457533, 0.308024, 0.4450425, 0.7921401", \
                        "0.1959393, 0.2014645, 0.2061378, 0.2162611, 0.2245543, 0.2424133, 0.2572487, 0.3194388, 0.4564807, 0.8035826", \
                        "0.221605, 0.2271321, 0.2318057, 0.2419213, 0.2502159, 0.2680599, 0.2829542, 0.345039, 0.4818257, 0.8289487", \
                        "0.2802046, 0.2857241, 0.2903889, 0.3004922, 0.3087706, 0.3265912, 0.3414167, 0.4036008, 0.5404394, 0.8871194", \
                        "0.397352, 0.4035686, 0.4087916, 0.4199751, 0.429022, 0.4482041, 0.4639114, 0.5283042, 0.6663202, 1.012796", \
                        "0.5074877, 0.5144671, 0.5203221, 0.5327838, 0.542779, 0.5637001, 0.5806071, 0.6482474, 0.7887076, 1.136064", \
                        "0.6036866, 0.6113564, 0.6177993, 0.6314726, 0.6423676, 0.6649526, 0.6829848, 0.7536238, 0.896216, 1.244238" \
                    );
                }
                cell_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.0645192, 0.06902702, 0.07311676, 0.08292121, 0.09198269, 0.1146444, 0.1365899, 0.2506288, 0.550403, 1.343478", \
                        "0.068719, 0.07322273, 0.07730792, 0.08709987, 0.09614778, 0.1187979, 0.1407454, 0.2547977, 0.5545785, 1.347656", \
                        "0.07764883, 0.0821455, 0.08622096, 0.0959871, 0.1050103, 0.1276067, 0.1495186, 0.2635668, 0.5634072, 1.356518", \
                        "0.09625024, 0.1008306, 0.1049642, 0.1147881, 0.1238116, 0.1463678, 0.1683099, 0.282254, 0.5821132, 1.375301", \
                        "0.125356, 0.1302981, 0.1346838, 0.1449385, 0.1542097, 0.1770422, 0.1990312, 0.3131965, 0.6128388, 1.405563", \
                        "0.1587819, 0.1647502, 0.1698528, 0.181255, 0.1911465, 0.2146398, 0.2367574, 0.3508808, 0.6507969, 1.442276", \
                        "0.172635, 0.1797681, 0.185784, 0.198801, 0.2096063, 0.2341652, 0.2566047, 0.3706599, 0.6704843, 1.462607", \
                        "0.1737963, 0.181888, 0.1887006, 0.2033175, 0.2151879, 0.2411082, 0.2640253, 0.3782006, 0.6778234, 1.470056" \
                    );
                }
                fall_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.02714045, 0.03017035, 0.0327906, 0.03879951, 0.04415457, 0.05702095, 0.0690003, 0.1289671, 0.2909993, 0.7406588", \
                        "0.02715929, 0.0301931, 0.0328168, 0.038831, 0.04419125, 0.05706849, 0.06904843, 0.1290094, 0.2910348, 0.7406827", \
                        "0.02715859, 0.03019241, 0.03280965, 0.03883605, 0.04420929, 0.05709388, 0.06910718, 0.1291252, 0.2911204, 0.7407417", \
                        "0.02716904, 0.03020592, 0.03283318, 0.03885533, 0.04421405, 0.05710911, 0.06907581, 0.1291999, 0.2914034, 0.7409202", \
                        "0.02725024, 0.03028983, 0.0329112, 0.0389487, 0.04432332, 0.05722683, 0.06923487, 0.1292654, 0.2914179, 0.7412453", \
                        "0.03252487, 0.03570328, 0.03840989, 0.0444872, 0.04984452, 0.06257342, 0.07434013, 0.1331508, 0.293091, 0.7416641", \
                        "0.03842329, 0.04186894, 0.0447615, 0.05112037, 0.05659873, 0.06943501, 0.08121235, 0.139275, 0.2970954, 0.7429545", \
                        "0.04404509, 0.04776307, 0.05085293, 0.05752567, 0.06313902, 0.07606938, 0.08777461, 0.1450661, 0.300446, 0.7444864" \
                    );
                }
                receiver_capacitance1_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.001726463, 0.001726526, 0.001726577, 0.001726668, 0.001726724, 0.001726803, 0.001726841, 0.001726905, 0.001726933, 0.001726944", \
                        "0.001767085, 0.001766538, 0.001766081, 0.001765057, 0.001764534, 0.001764567, 0.001764586, 0.001764626, 0.001764646, 0.001764655", \
                        "0.001794004, 0.0017938, 0.001793594, 0.001793135, 0.001792672, 0.00179173, 0.001790762, 0.00178778, 0.001787787, 0.00178779", \
                        "0.001810086, 0.001809993, 0.001809899, 0.00180971, 0.001809518, 0.001809113, 0.001809497, 0.001806788, 0.001802172, 0.001802173", \
                        "0.001820787, 0.001820749, 0.001820819, 0.001820627, 0.001820543, 0.001820365, 0.001820185, 0.001819346, 0.001817176, 0.001812153", \
                        "0.001830617, 0.001830515, 0.001830498, 0.001830462, 0.001830426, 0.001830343, 0.001830259, 0.001829909, 0.001828945, 0.001826256", \
                        "0.001837455, 0.001837444, 0.001837433, 0.001837411, 0.001837389, 0.001837339, 0.001837288, 0.001837069, 0.001836477, 0.001834829", \
                        "0.001842439, 0.001842431, 0.001842422, 0.001842406, 0.00184239, 0.001842355, 0.001842319, 0.001842157, 0.00184173, 0.001840553" \
                    );
                }
                receiver_capacitance1_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.001694265, 0.001694109, 0.001694117, 0.001694134, 0.001694144, 0.001694159, 0.001694166, 0.001694179, 0.001694184, 0.001694186", \
                        "0.001765932, 0.001765526, 0.001765134, 0.001764159, 0.001763222, 0.001762289, 0.001762298, 0.001762319, 0.001762331, 0.001762337", \
                        "0.001839396, 0.001839209, 0.001839022, 0.001838566, 0.001838118, 0.00183699, 0.001835949, 0.00183448, 0.001834489, 0.001834494", \
                        "0.00192675, 0.001926716, 0.001926496, 0.001926416, 0.001926031, 0.001925351, 0.00192555, 0.001922582, 0.001920227, 0.001920229", \
                        "0.002017174, 0.002017125, 0.002017078, 0.00201696, 0.002016843, 0.002016539, 0.002016216, 0.002014534, 0.002014257, 0.002014555", \
                        "0.002096944, 0.002096869, 0.002096848, 0.002096795, 0.002096742, 0.002096601, 0.002096432, 0.002095698, 0.002093555, 0.002088521", \
                        "0.00215384, 0.002153826, 0.002153822, 0.002153777, 0.002153742, 0.002153646, 0.00215355, 0.002153, 0.002151536, 0.002149231", \
                        "0.002193409, 0.002193398, 0.002193387, 0.002193359, 0.002193331, 0.002193253, 0.002193175, 0.002192735, 0.002191521, 0.002189539" \
                    );
                }
                receiver_capacitance2_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.001805675, 0.001805633, 0.001805606, 0.001805573, 0.001805561, 0.001805558, 0.001805561, 0.001805575, 0.001805583, 0.001805588", \
                        "0.001848497, 0.00184863, 0.001848673, 0.001848877, 0.001848943, 0.00184894, 0.001848941, 0.001848953, 0.001848963, 0.001848968", \
                        "0.001945031, 0.001944997, 0.001944973, 0.001944947, 0.00194495, 0.001944992, 0.001945102, 0.001945393, 0.001945384, 0.001945382", \
                        "0.002109771, 0.002109746, 0.002109717, 0.002109649, 0.002109572, 0.002109399, 0.00210939, 0.002108756, 0.00210765, 0.002107609", \
                        "0.002306564, 0.002306598, 0.002306608, 0.002306592, 0.002306554, 0.002306446, 0.002306352, 0.002306077, 0.00230587, 0.002305688", \
                        "0.002394767, 0.002394657, 0.002394522, 0.002394076, 0.002393516, 0.00239163, 0.002390306, 0.002396959, 0.002400429, 0.002401751", \
                        "0.00241537, 0.002415371, 0.002415371, 0.002415364, 0.002415352, 0.0024153, 0.002415219, 0.002413763, 0.002412613, 0.002414709", \
                        "0.002413875, 0.002413877, 0.002413879, 0.002413881, 0.002413883, 0.002413886, 0.002413887, 0.002413855, 0.002412024, 0.002412856" \
                    );
                }
                receiver_capacitance2_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.002042194, 0.002042155, 0.002042149, 0.002042139, 0.002042134, 0.002042129, 0.002042128, 0.002042128, 0.002042129, 0.00204213", \
                        "0.002162774, 0.002162727, 0.002162694, 0.002162561, 0.002162386, 0.002162142, 0.00216212, 0.002162079, 0.002162059, 0.002162052", \
                        "0.002307785, 0.002307749, 0.002307713, 0.00230762, 0.00230751, 0.002307153, 0.002306687, 0.002305681, 0.002305634, 0.002305611", \
                        "0.002310132, 0.002312603, 0.002314031, 0.002315976, 0.002317154, 0.002318366, 0.002318975, 0.002317833, 0.00231779, 0.002317889", \
                        "0.002258544, 0.002258494, 0.002258398, 0.002257777, 0.002256639, 0.002255156, 0.002256739, 0.002258194, 0.002255199, 0.002254401", \
                        "0.002182601, 0.002182607, 0.002182613, 0.002182626, 0.00218264, 0.002182666, 0.00218268, 0.002181729, 0.002182879, 0.002183813", \
                        "0.0021271, 0.002127105, 0.002127109, 0.002127121, 0.002127132, 0.002127161, 0.002127189, 0.002127255, 0.002127429, 0.002126673", \
                        "0.002088364, 0.002088369, 0.002088374, 0.002088385, 0.002088396, 0.002088426, 0.002088456, 0.002088608, 0.002088701, 0.002090418" \
                    );
                }
                related_pin : "S";
                rise_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.01694076, 0.02116722, 0.02528098, 0.03606388, 0.04691544, 0.07624871, 0.1061116, 0.2665176, 0.6929173, 1.822868", \
                        "0.01694685, 0.02116887, 0.02529729, 0.03609881, 0.04695853, 0.07630711, 0.1061613, 0.2665619, 0.6929616, 1.82291", \
                        "0.01694286, 0.02117847, 0.02529791, 0.03610496, 0.04697125, 0.07633845, 0.1062321, 0.2666524, 0.69306, 1.823012", \
                        "0.01764213, 0.02184691, 0.02591798, 0.03657567, 0.04732622, 0.07650482, 0.1062629, 0.2667986, 0.6932692, 1.823211", \
                        "0.01997968, 0.02413163, 0.02813447, 0.0385759, 0.04909647, 0.07779083, 0.1072966, 0.2670758, 0.6935823, 1.823656", \
                        "0.02596134, 0.02999525, 0.0337733, 0.04347992, 0.05330437, 0.08053003, 0.1091126, 0.2677934, 0.6941208, 1.824488", \
                        "0.03206414, 0.03646822, 0.04034817, 0.04971137, 0.05887114, 0.08443667, 0.1118211, 0.2683285, 0.6945244, 1.82478", \
                        "0.03719454, 0.04208263, 0.04627098, 0.05586744, 0.06474125, 0.08894824, 0.1151344, 0.2690984, 0.6947916, 1.825382" \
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
                        "0.1978796, 0.2034261, 0.2081103, 0.2182593, 0.2265864, 0.2444906, 0.2593626, 0.321637, 0.4586566, 0.8057501", \
                        "0.205992, 0.2115273, 0.2162137, 0.2263517, 0.234663, 0.2525494, 0.2673983, 0.3296425, 0.4667089, 0.8138401", \
                        "0.2164428, 0.221975, 0.2266543, 0.2367878, 0.2450936, 0.2629704, 0.2778772, 0.3400269, 0.4770876, 0.8242388", \
                        "0.2273205, 0.232857, 0.2375428, 0.2476788, 0.2559905, 0.2738682, 0.2887138, 0.3508956, 0.4877495, 0.8341031", \
                        "0.2299751, 0.2355073, 0.2401891, 0.2503209, 0.258621, 0.2764861, 0.2913248, 0.3535043, 0.4903067, 0.8364699", \
                        "0.2186708, 0.2242033, 0.2288835, 0.2390147, 0.2473173, 0.2651756, 0.2800161, 0.342189, 0.478964, 0.8255602", \
                        "0.200228, 0.2057631, 0.2104438, 0.2205766, 0.228879, 0.2467427, 0.2615817, 0.3237627, 0.460539, 0.8070592" \
                    );
                }
                cell_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.1085204, 0.1130452, 0.1171443, 0.1269582, 0.1360196, 0.1586838, 0.1806419, 0.2947424, 0.5945633, 1.387661", \
                        "0.1136331, 0.1181516, 0.1222446, 0.1320432, 0.1410874, 0.1637378, 0.1856957, 0.2997998, 0.5996324, 1.392749", \
                        "0.1272656, 0.1317838, 0.1358767, 0.1456743, 0.1547209, 0.1773473, 0.1992703, 0.3133152, 0.6131464, 1.406269", \
                        "0.1589088, 0.1634267, 0.1675193, 0.1773148, 0.1863576, 0.208975, 0.2309511, 0.3447672, 0.6443956, 1.437515", \
                        "0.2153338, 0.2198711, 0.2239758, 0.2337851, 0.2428284, 0.2654397, 0.2873458, 0.4012423, 0.7005635, 1.493294", \
                        "0.3089168, 0.3134937, 0.3176234, 0.3274662, 0.3365188, 0.35912, 0.3810211, 0.4949241, 0.7939464, 1.584461", \
                        "0.3945021, 0.399131, 0.4032963, 0.4131933, 0.4222721, 0.4448969, 0.4667977, 0.5807181, 0.8798144, 1.669653", \
                        "0.4700048, 0.4746918, 0.4788977, 0.4888602, 0.4979731, 0.5206326, 0.542546, 0.6564848, 0.9556907, 1.74564" \
                    );
                }
                fall_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.02713824, 0.03016757, 0.032786, 0.03879366, 0.04414463, 0.05701241, 0.06899141, 0.128958, 0.2909823, 0.7406374", \
                        "0.02716968, 0.03020316, 0.03282222, 0.03884828, 0.0441956, 0.05707559, 0.0690585, 0.1290224, 0.2910398, 0.7406795", \
                        "0.02718302, 0.03021984, 0.03285116, 0.03886882, 0.04423856, 0.0571183, 0.06912371, 0.1291924, 0.291178, 0.7407902", \
                        "0.02718678, 0.03022391, 0.03285029, 0.03887759, 0.04424753, 0.0571296, 0.06910121, 0.1292323, 0.2914437, 0.7409535", \
                        "0.02724487, 0.03028554, 0.03290985, 0.03893197, 0.04429276, 0.05718421, 0.06918359, 0.1292388, 0.2914397, 0.7413734", \
                        "0.02723637, 0.03027027, 0.03290175, 0.03891524, 0.04429433, 0.0571837, 0.06919597, 0.1292941, 0.2914819, 0.7413582", \
                        "0.02724761, 0.0302822, 0.03291091, 0.03892847, 0.04429643, 0.05720235, 0.06920542, 0.1292767, 0.2914916, 0.7413891", \
                        "0.02726442, 0.03030515, 0.03292958, 0.03896224, 0.04433545, 0.05724276, 0.06924687, 0.1293183, 0.2915286, 0.7413958" \
                    );
                }
                receiver_capacitance1_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.001706153, 0.001705967, 0.001705967, 0.001705967, 0.001705967, 0.001705968, 0.001705968, 0.001705968, 0.001705968, 0.001705968", \
                        "0.001760351, 0.001759838, 0.001759323, 0.001758005, 0.001756701, 0.001755282, 0.001755282, 0.001755282, 0.001755282, 0.001755282", \
                        "0.001791109, 0.001790887, 0.001790664, 0.001790097, 0.001789524, 0.001787963, 0.001786394, 0.001783849, 0.001783849, 0.001783849", \
                        "0.00180833, 0.001808429, 0.001808137, 0.001807889, 0.00180764, 0.001806962, 0.001807268, 0.001802418, 0.0018, 0.0018", \
                        "0.00181868, 0.001818638, 0.001818595, 0.001818487, 0.001818378, 0.001818081, 0.001817782, 0.001816103, 0.001811861, 0.00180983", \
                        "0.001826958, 0.001826883, 0.001826864, 0.001826817, 0.001826769, 0.001826639, 0.001826508, 0.001825772, 0.001823756, 0.001819665", \
                        "0.00183335, 0.001833339, 0.001833338, 0.001833298, 0.001833269, 0.001833189, 0.001833108, 0.001832651, 0.001831382, 0.0018284", \
                        "0.001838854, 0.001838845, 0.001838837, 0.001838815, 0.001838794, 0.001838735, 0.001838675, 0.001838334, 0.001837385, 0.001836441" \
                    );
                }
                receiver_capacitance1_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.001644906, 0.001644908, 0.00164491, 0.001644913, 0.001644915, 0.001644918, 0.00164492, 0.001644922, 0.001644923, 0.001644924", \
                        "0.001724506, 0.001724061, 0.001723724, 0.001722865, 0.001722509, 0.001722508, 0.001722508, 0.001722508, 0.001722508, 0.001722508", \
                        "0.001806071, 0.001805898, 0.001805729, 0.001805354, 0.001804987, 0.001804266, 0.001803556, 0.001801553, 0.001801553, 0.001801553", \
                        "0.001884534, 0.001884356, 0.001884392, 0.001884033, 0.001883841, 0.00188333, 0.00188364, 0.001881625, 0.001878202, 0.001878202", \
                        "0.001961661, 0.001961618, 0.001961675, 0.001961478, 0.001961382, 0.001961191, 0.001960981, 0.001960095, 0.001957923, 0.001954506", \
                        "0.002031389, 0.002031292, 0.002031272, 0.002031232, 0.002031192, 0.0020311, 0.002031008, 0.002030627, 0.002029632, 0.002027025", \
                        "0.00207834, 0.002078326, 0.002078312, 0.002078285, 0.002078258, 0.002078197, 0.002078136, 0.002077873, 0.002077171, 0.002075221", \
                        "0.002113033, 0.002113021, 0.00211301, 0.002112987, 0.002112965, 0.002112915, 0.002112866, 0.002112646, 0.002112062, 0.002110373" \
                    );
                }
                receiver_capacitance2_fall ("del_8x10_mux2_1") {
                    values ( \
                        "0.001789929, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931, 0.001789931", \
                        "0.001844938, 0.001845004, 0.001845074, 0.001845256, 0.001845411, 0.001845623, 0.001845622, 0.001845622, 0.001845622, 0.001845622", \
                        "0.001943636, 0.001943653, 0.001943671, 0.001943718, 0.001943767, 0.001943913, 0.001944064, 0.001944329, 0.001944329, 0.001944328", \
                        "0.002078774, 0.002078765, 0.002078759, 0.002078739, 0.002078705, 0.002078637, 0.002078682, 0.002077938, 0.002077568, 0.002077568", \
                        "0.002222007, 0.002222106, 0.002221873, 0.002221643, 0.002221522, 0.002221351, 0.002221265, 0.002221072, 0.002220472, 0.002219783", \
                        "0.002232075, 0.002232077, 0.002232079, 0.002232081, 0.002232082, 0.002232054, 0.002232025, 0.00223216, 0.002232053, 0.002230714", \
                        "0.002229091, 0.002229092, 0.002229093, 0.002229097, 0.0022291, 0.002229108, 0.002229116, 0.002229143, 0.002229248, 0.002228137", \
                        "0.002225365, 0.002225366, 0.002225367, 0.00222537, 0.002225373, 0.002225381, 0.002225389, 0.002225431, 0.002225555, 0.00222486" \
                    );
                }
                receiver_capacitance2_rise ("del_8x10_mux2_1") {
                    values ( \
                        "0.001992213, 0.001992205, 0.001992199, 0.001992189, 0.001992182, 0.001992175, 0.001992171, 0.001992165, 0.001992163, 0.001992162", \
                        "0.002100719, 0.002100704, 0.002100569, 0.002100551, 0.002100377, 0.002100365, 0.002100359, 0.002100347, 0.002100342, 0.00210034", \
                        "0.00223393, 0.002233913, 0.002233893, 0.002233837, 0.002233798, 0.002233659, 0.002233474, 0.002232785, 0.002232785, 0.002232785", \
                        "0.002178973, 0.002179068, 0.002178947, 0.002179135, 0.002179155, 0.002179304, 0.002179334, 0.002178969, 0.00217837, 0.002178371", \
                        "0.002110619, 0.002110602, 0.00211059, 0.002110579, 0.002110582, 0.002110592, 0.002110635, 0.00211078, 0.002111077, 0.002109962", \
                        "0.002045929, 0.002045934, 0.002045939, 0.002045948, 0.002045957, 0.002045976, 0.002045994, 0.002046053, 0.002046276, 0.002046545", \
                        "0.00200086, 0.002000864, 0.002000869, 0.002000877, 0.002000885, 0.002000904, 0.002000921, 0.002001003, 0.00200121, 0.002001766", \
                        "0.001967236, 0.00196724, 0.001967245, 0.001967254, 0.001967263, 0.001967282, 0.001967301, 0.001967388, 0.001967622, 0.001968334" \
                    );
                }
                related_pin : "S";
                rise_transition ("del_8x10_mux2_1") {
                    values ( \
                        "0.01708643, 0.0213091, 0.02542165, 0.03619538, 0.04703576, 0.07633262, 0.1061717, 0.2665387, 0.6929349, 1.822883", \
                        "0.01707435, 0.02131801, 0.02543621, 0.0362295, 0.04707655, 0.0763847, 0.1062233, 0.2665869, 0.6929911, 1.822946", \
                        "0.01708028, 0.02131857, 0.02543863, 0.03622972, 0.04707878, 0.07640454, 0.10628, 0.2666778, 0.6930765, 1.823034", \
                        "0.0170952, 0.02132082, 0.02544618, 0.03623129, 0.04709214, 0.07640932, 0.1062295, 0.2667657, 0.6932675, 1.823217", \
                        "0.0172454, 0.02147107, 0.02559237, 0.03636922, 0.04720736, 0.07649708, 0.106342, 0.2667992, 0.6935872, 1.823688", \
                        "0.0175503, 0.02178099, 0.02588847, 0.03662971, 0.04742891, 0.07664335, 0.106442, 0.2668377, 0.6936138, 1.824325", \
                        "0.01794118, 0.02215037, 0.02624821, 0.036948, 0.04771, 0.07684453, 0.106574, 0.2668694, 0.6935991, 1.824579", \
                        "0.01833193, 0.02253851, 0.02662456, 0.03727885, 0.04798994, 0.07703361, 0.1067164, 0.2669092, 0.6936341, 1.82457" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
