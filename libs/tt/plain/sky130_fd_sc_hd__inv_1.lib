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
                        "0.01025737, 0.01182494, 0.01258085, 0.01332282, 0.01525569, 0.01714131, 0.01899851, 0.02083692, 0.0257034, 0.03053705, 0.040158, 0.06575244, 0.0913087, 0.1595131, 0.2277022, 0.4097737, 0.5918405", \
                        "0.01386271, 0.01601896, 0.01696871, 0.01785483, 0.01994265, 0.02184396, 0.02372078, 0.02557941, 0.03048366, 0.0353381, 0.04497674, 0.07060047, 0.0961765, 0.1644011, 0.2325984, 0.4146781, 0.5967479", \
                        "0.01632651, 0.01916377, 0.02041631, 0.02158683, 0.02439662, 0.02686941, 0.02910329, 0.03115328, 0.03609339, 0.04095786, 0.05061671, 0.07623176, 0.101801, 0.1700415, 0.2382462, 0.4203327, 0.6024056", \
                        "0.01801408, 0.02141527, 0.02291949, 0.02432416, 0.02770041, 0.03067578, 0.03336, 0.03582162, 0.04162343, 0.04664621, 0.0563013, 0.08192542, 0.1074633, 0.1756902, 0.2438992, 0.4259906, 0.6080649", \
                        "0.02035645, 0.02484218, 0.02682439, 0.0286754, 0.03312994, 0.03705502, 0.04059807, 0.04384581, 0.05149199, 0.05809429, 0.06936887, 0.09512344, 0.120662, 0.1887479, 0.2569486, 0.4390421, 0.6211176", \
                        "0.0214646, 0.02686481, 0.02924883, 0.03147755, 0.03683164, 0.04155068, 0.04580831, 0.04971588, 0.05889885, 0.06682742, 0.08033024, 0.1084231, 0.1339231, 0.2019895, 0.2700192, 0.4521059, 0.6341795", \
                        "0.02156107, 0.0287221, 0.03188024, 0.03483061, 0.04191979, 0.04816307, 0.05379404, 0.05895581, 0.07108429, 0.08154314, 0.0993117, 0.1359338, 0.1646303, 0.2326066, 0.300602, 0.4822694, 0.66432", \
                        "0.01973457, 0.02836099, 0.03217062, 0.03572442, 0.04426737, 0.05178855, 0.0585717, 0.06478205, 0.07938258, 0.09195752, 0.1133155, 0.157211, 0.1914569, 0.2633965, 0.3312842, 0.5127787, 0.6945048", \
                        "0.01180263, 0.02320348, 0.02823493, 0.0329351, 0.04423978, 0.05419355, 0.06317299, 0.0714025, 0.0907362, 0.1073822, 0.1355948, 0.1934463, 0.23839, 0.3303848, 0.4024147, 0.5834874, 0.7649351", \
                        "0.001049818, 0.01470231, 0.02073988, 0.02637863, 0.03995248, 0.05192063, 0.0627166, 0.07262102, 0.09589267, 0.1159407, 0.1499098, 0.21948, 0.2734076, 0.383446, 0.4689978, 0.6545187, 0.8357233", \
                        "-0.01331061, 0.002552908, 0.009576064, 0.01614114, 0.0319627, 0.04592273, 0.05853063, 0.07010654, 0.09732102, 0.1207743, 0.1605442, 0.2419417, 0.3049612, 0.4332569, 0.5327015, 0.7367336, 0.9175408", \
                        "-0.02901044, -0.01123326, -0.003355242, 0.00402379, 0.02181509, 0.03753858, 0.05174802, 0.0647962, 0.09550509, 0.1219916, 0.1669571, 0.2589585, 0.3301503, 0.4748863, 0.5868283, 0.8156369, 0.9996269", \
                        "-0.04564096, -0.02616694, -0.01751067, -0.009413334, 0.01015212, 0.0274527, 0.04310733, 0.05748641, 0.09137281, 0.1206307, 0.1702939, 0.2720382, 0.3507141, 0.5105389, 0.6339824, 0.8858046, 1.082012", \
                        "-0.06296173, -0.0419445, -0.03260114, -0.02383242, -0.00265497, 0.0160891, 0.0330791, 0.04868845, 0.08548795, 0.1172774, 0.1713106, 0.2820619, 0.3677369, 0.541613, 0.6757716, 0.9490998, 1.161518" \
                    );
                }
                cell_rise ("del_14x17_inv_1") {
                    values ( \
                        "0.01721691, 0.02079377, 0.02253467, 0.02425147, 0.02874525, 0.03314582, 0.03747818, 0.04176281, 0.05305762, 0.0642296, 0.08639857, 0.1452005, 0.2038298, 0.3601971, 0.5164874, 0.9337542, 1.350993", \
                        "0.02294475, 0.02630829, 0.02797534, 0.02963519, 0.03403052, 0.03838239, 0.0426975, 0.04698333, 0.05831803, 0.06955278, 0.09184801, 0.1508526, 0.209586, 0.3660743, 0.5224155, 0.939736, 1.356996", \
                        "0.0295803, 0.03322287, 0.0348327, 0.03644375, 0.04073874, 0.04501931, 0.04928683, 0.05353892, 0.06483444, 0.07605696, 0.09834772, 0.1574553, 0.2162687, 0.3728657, 0.5292576, 0.9466344, 1.363917", \
                        "0.03493154, 0.03945987, 0.04146078, 0.04333449, 0.04767667, 0.05190186, 0.05612345, 0.06034243, 0.07157448, 0.08276667, 0.1050446, 0.1641352, 0.2229936, 0.3796751, 0.5361094, 0.9535361, 1.37084", \
                        "0.04531251, 0.05129338, 0.05392297, 0.0563759, 0.06226774, 0.06746876, 0.0721793, 0.07641265, 0.08751186, 0.09862125, 0.1208112, 0.1798402, 0.2386372, 0.3954242, 0.5519315, 0.9694562, 1.386804", \
                        "0.05405869, 0.06130226, 0.06447959, 0.06743949, 0.07453436, 0.08076885, 0.08639484, 0.09156098, 0.1037166, 0.1147494, 0.1368799, 0.1957658, 0.2545574, 0.4112439, 0.5677954, 0.9853927, 1.402777", \
                        "0.07094219, 0.08061133, 0.08485498, 0.08880918, 0.09826971, 0.1065652, 0.1140201, 0.1208382, 0.1368499, 0.1506586, 0.174229, 0.2328812, 0.2915736, 0.4480923, 0.6044969, 1.022183, 1.43963", \
                        "0.0853536, 0.09697728, 0.1020971, 0.1068757, 0.1183212, 0.1283613, 0.1373848, 0.145633, 0.1649412, 0.1815378, 0.2097189, 0.270327, 0.3288757, 0.4852895, 0.6415818, 1.059054, 1.476528", \
                        "0.1142217, 0.1292507, 0.13594, 0.1422029, 0.1572994, 0.170616, 0.182617, 0.1936045, 0.2193314, 0.2414036, 0.2786874, 0.3549853, 0.4154362, 0.5714301, 0.7276055, 1.144607, 1.56172", \
                        "0.1400473, 0.1576207, 0.1654919, 0.1728868, 0.1908152, 0.20672, 0.2211103, 0.234332, 0.2653803, 0.2920463, 0.3371018, 0.4288855, 0.5000413, 0.657995, 0.81396, 1.230713, 1.647559", \
                        "0.1678211, 0.1877545, 0.1967177, 0.2051684, 0.2257342, 0.2440893, 0.2607639, 0.2761303, 0.3123794, 0.343642, 0.3965447, 0.5042178, 0.5872598, 0.7580487, 0.9137302, 1.33011, 1.74691", \
                        "0.1942644, 0.2161772, 0.2260629, 0.2353896, 0.2581794, 0.2785862, 0.2971977, 0.314392, 0.3551292, 0.3903998, 0.4502663, 0.5722695, 0.6661948, 0.8571007, 1.013766, 1.429814, 1.846368", \
                        "0.2198046, 0.2434371, 0.2541217, 0.2642146, 0.2889297, 0.3111239, 0.3314219, 0.3502259, 0.3949057, 0.4337512, 0.4998778, 0.6350277, 0.7389962, 0.9496265, 1.113962, 1.529572, 1.945905", \
                        "0.2446878, 0.2698459, 0.2812378, 0.2920184, 0.3184469, 0.3422359, 0.3640465, 0.3842709, 0.4324837, 0.4745331, 0.5463878, 0.6936664, 0.8070713, 1.036275, 1.213457, 1.62956, 2.04571" \
                    );
                }
                fall_transition ("del_14x17_inv_1") {
                    values ( \
                        "0.004497039, 0.006237236, 0.007122912, 0.0080052, 0.01036337, 0.01271838, 0.01507775, 0.01743409, 0.02372742, 0.03001544, 0.04258987, 0.07617731, 0.1097642, 0.1994523, 0.2891403, 0.5286378, 0.7681364", \
                        "0.006879128, 0.008263126, 0.008863924, 0.00950672, 0.0113705, 0.01338114, 0.01548858, 0.01766617, 0.02373013, 0.03002696, 0.04260694, 0.07620876, 0.1097887, 0.1994771, 0.2891621, 0.5286598, 0.7681581", \
                        "0.009305705, 0.0111239, 0.01193559, 0.01271006, 0.01459896, 0.01621107, 0.0179306, 0.01975804, 0.02504219, 0.03070056, 0.04267547, 0.07623243, 0.1098177, 0.1995089, 0.2891916, 0.5286858, 0.7681841", \
                        "0.01152573, 0.0136465, 0.01459405, 0.01548368, 0.01765521, 0.01961318, 0.02141711, 0.0230258, 0.02762012, 0.03270523, 0.04375269, 0.07623664, 0.1098579, 0.1995417, 0.2892267, 0.5287161, 0.7682115", \
                        "0.01607473, 0.01882353, 0.02003416, 0.02115915, 0.02390423, 0.02634444, 0.02857748, 0.030646, 0.03564991, 0.04004164, 0.04921773, 0.07807948, 0.1100288, 0.1996041, 0.2893055, 0.5287742, 0.7682775", \
                        "0.02010486, 0.02340883, 0.02485091, 0.02620031, 0.02943655, 0.03230135, 0.03490761, 0.03731713, 0.04308243, 0.04817826, 0.05709139, 0.08279387, 0.1123796, 0.1996351, 0.2893953, 0.5288674, 0.76834", \
                        "0.02828174, 0.03267118, 0.0345747, 0.0363463, 0.04057372, 0.04429352, 0.04764579, 0.05072572, 0.05802432, 0.06442587, 0.07552684, 0.0995634, 0.1245414, 0.2028708, 0.289468, 0.5290355, 0.7685153", \
                        "0.03556443, 0.04084822, 0.04315341, 0.04527745, 0.05036042, 0.05480235, 0.05880506, 0.06246626, 0.07111224, 0.07863048, 0.09159411, 0.1191841, 0.1420873, 0.2125814, 0.2934239, 0.5291432, 0.7687603", \
                        "0.050554, 0.05752847, 0.06056245, 0.06338528, 0.07009272, 0.07595504, 0.08121539, 0.0860113, 0.09728609, 0.1070128, 0.1236342, 0.1584803, 0.1864653, 0.2488063, 0.3181232, 0.533235, 0.7688654", \
                        "0.06411147, 0.07246425, 0.07609993, 0.07948647, 0.08755131, 0.09460363, 0.1009227, 0.1066957, 0.1201921, 0.1318222, 0.1515725, 0.1926464, 0.2253423, 0.2945244, 0.3556199, 0.5515445, 0.7732459", \
                        "0.078679, 0.08837055, 0.09262651, 0.09656411, 0.1059825, 0.1142256, 0.1216083, 0.1283673, 0.1441354, 0.157671, 0.180676, 0.2281288, 0.2655948, 0.3443343, 0.4078225, 0.5845814, 0.7917109", \
                        "0.09249395, 0.1033645, 0.1081242, 0.1125836, 0.1232076, 0.1325061, 0.1408479, 0.1484736, 0.166289, 0.1815682, 0.207453, 0.2607199, 0.3025865, 0.3898761, 0.4599118, 0.6264198, 0.8202466", \
                        "0.1057744, 0.1176669, 0.1229246, 0.1277937, 0.1395271, 0.149796, 0.1590099, 0.1674179, 0.1871269, 0.2040066, 0.2326004, 0.2912322, 0.3371184, 0.4324385, 0.5084471, 0.6747151, 0.8561043", \
                        "0.1186404, 0.1314871, 0.1371428, 0.1424656, 0.155152, 0.1663351, 0.1763637, 0.1855309, 0.206957, 0.2253284, 0.2564195, 0.3200767, 0.3697269, 0.4725892, 0.55417, 0.7274042, 0.8976825" \
                    );
                }
                receiver_capacitance1_fall ("del_14x17_inv_1") {
                    values ( \
                        "0.001528295, 0.001538101, 0.001542204, 0.001545995, 0.001557564, 0.001562424, 0.001568771, 0.00157399, 0.001584147, 0.00159089, 0.001599199, 0.001608883, 0.001612903, 0.001617144, 0.001618791, 0.001620471, 0.001621108", \
                        "0.001582006, 0.001585978, 0.001587618, 0.001589086, 0.001592353, 0.001594949, 0.001597083, 0.001598844, 0.001602124, 0.001605242, 0.001610668, 0.001617955, 0.001621321, 0.001625111, 0.00162665, 0.00162826, 0.001628881", \
                        "0.001603007, 0.001605248, 0.001606197, 0.001607052, 0.001608928, 0.001610407, 0.001611609, 0.00161261, 0.001614504, 0.001615716, 0.001616887, 0.001621633, 0.001624373, 0.001627681, 0.001629095, 0.001630616, 0.001631215", \
                        "0.001613707, 0.001615102, 0.001615712, 0.001616273, 0.001617513, 0.001618511, 0.001619329, 0.001620011, 0.001621235, 0.001622027, 0.001622818, 0.001623782, 0.001626028, 0.001628919, 0.001630215, 0.001631651, 0.001632228", \
                        "0.001626235, 0.001626652, 0.001626853, 0.001627048, 0.00162753, 0.00162795, 0.001628314, 0.001628626, 0.001629212, 0.001629595, 0.001629994, 0.001629607, 0.001628395, 0.001631935, 0.001631472, 0.001632726, 0.001633254", \
                        "0.001632623, 0.001632613, 0.00163263, 0.001633322, 0.001632775, 0.001632908, 0.001633039, 0.001633163, 0.001633424, 0.00163361, 0.001634727, 0.001633342, 0.001632421, 0.001631279, 0.001632146, 0.001633238, 0.001633719", \
                        "0.001640133, 0.001639738, 0.001639581, 0.001639444, 0.001639175, 0.001638977, 0.001638827, 0.001638707, 0.001638514, 0.001638387, 0.001638201, 0.00163764, 0.001637009, 0.001634632, 0.001633074, 0.001633859, 0.001634244", \
                        "0.001643929, 0.001643407, 0.001643188, 0.001643531, 0.00164257, 0.001642236, 0.001642569, 0.001641732, 0.001641314, 0.00164102, 0.001640612, 0.001641356, 0.001639394, 0.001637556, 0.00163564, 0.001634231, 0.001634534", \
                        "0.00164884, 0.001648227, 0.001647957, 0.001647706, 0.001647136, 0.001646652, 0.001646232, 0.001645863, 0.001645123, 0.00164455, 0.001643764, 0.001642737, 0.001642103, 0.00164071, 0.0016395, 0.001636573, 0.001634956", \
                        "0.001651518, 0.001650912, 0.001650641, 0.001650384, 0.001649788, 0.001649271, 0.001648819, 0.001648414, 0.001647569, 0.001646906, 0.001645921, 0.001644495, 0.001643669, 0.001642366, 0.001641412, 0.001638909, 0.001636959", \
                        "0.001653385, 0.001652822, 0.001652565, 0.001652322, 0.001651745, 0.001651237, 0.001650783, 0.001650375, 0.001649492, 0.001648784, 0.001647701, 0.001646043, 0.001646142, 0.001643582, 0.001642645, 0.001640485, 0.001638934", \
                        "0.001654594, 0.001654075, 0.001653836, 0.001653609, 0.001653063, 0.001652575, 0.001652135, 0.001651735, 0.001650852, 0.001650131, 0.001649004, 0.001647209, 0.001646123, 0.001644542, 0.001643597, 0.00164163, 0.001642888", \
                        "0.001655445, 0.001654966, 0.001654744, 0.001654531, 0.001654016, 0.001653553, 0.001653131, 0.001652744, 0.001651877, 0.001651158, 0.001650016, 0.001648138, 0.001646974, 0.001645309, 0.001644327, 0.001642501, 0.001642906", \
                        "0.001656078, 0.001655634, 0.001655426, 0.001655227, 0.001654743, 0.001654302, 0.001653899, 0.001653526, 0.001652683, 0.001651974, 0.001650833, 0.001648906, 0.001647688, 0.00164595, 0.001644943, 0.0016432, 0.001643437" \
                    );
                }
                receiver_capacitance1_rise ("del_14x17_inv_1") {
                    values ( \
                        "0.001579221, 0.001633192, 0.00165533, 0.001674749, 0.001715982, 0.001745893, 0.001768177, 0.001785256, 0.001815887, 0.001834847, 0.001856123, 0.001878111, 0.001886365, 0.001894536, 0.001897559, 0.001900555, 0.001901669", \
                        "0.001716032, 0.001736706, 0.001746518, 0.001755791, 0.00177761, 0.001795407, 0.001809836, 0.001821587, 0.001843802, 0.001857773, 0.001873542, 0.001891256, 0.001898676, 0.00190615, 0.001908945, 0.00191173, 0.00191277", \
                        "0.001800949, 0.001806653, 0.001810117, 0.00181375, 0.001823839, 0.001832693, 0.001840845, 0.001847967, 0.001862621, 0.001873686, 0.001885119, 0.00189771, 0.001903114, 0.001909769, 0.001912308, 0.001914867, 0.001915828", \
                        "0.001854601, 0.001852663, 0.001852802, 0.001853395, 0.001856332, 0.001860152, 0.001864162, 0.001868048, 0.001876989, 0.001883849, 0.001893046, 0.001903522, 0.001906611, 0.001911604, 0.001913895, 0.001916234, 0.001917121", \
                        "0.001928519, 0.001917577, 0.001913869, 0.001910956, 0.001905825, 0.001903068, 0.001901676, 0.001901103, 0.001901568, 0.001903102, 0.001906414, 0.001913089, 0.001914093, 0.001914451, 0.001915939, 0.001917787, 0.001918507", \
                        "0.001969363, 0.001955556, 0.001949954, 0.001945698, 0.001936142, 0.00193017, 0.001926224, 0.001923428, 0.001919238, 0.001917487, 0.00191671, 0.001917904, 0.001918889, 0.001918845, 0.001917357, 0.001918699, 0.001919255", \
                        "0.002024152, 0.002006507, 0.002000293, 0.001994971, 0.001983639, 0.001975133, 0.001967736, 0.001961957, 0.001950933, 0.001943725, 0.001935678, 0.001928445, 0.001926738, 0.001924827, 0.001923399, 0.001920246, 0.001920416", \
                        "0.002063136, 0.002037739, 0.002029338, 0.002022565, 0.002009309, 0.001999918, 0.001992567, 0.001986995, 0.001973809, 0.001964741, 0.001952993, 0.001939532, 0.001934478, 0.001929476, 0.001927359, 0.001925579, 0.001921411", \
                        "0.002137508, 0.002096449, 0.002082729, 0.002071711, 0.002050619, 0.002036592, 0.002026463, 0.0020187, 0.002004269, 0.001994382, 0.001980463, 0.001960072, 0.001951522, 0.001939381, 0.001935017, 0.001929642, 0.001926516", \
                        "0.002197702, 0.002145665, 0.002127805, 0.002113318, 0.002085288, 0.002066525, 0.00205301, 0.002042753, 0.002024312, 0.002012618, 0.001997489, 0.001975179, 0.001962878, 0.001947798, 0.001941406, 0.001934123, 0.00193066", \
                        "0.002254169, 0.002194155, 0.002172828, 0.002155286, 0.002120905, 0.002097353, 0.002080337, 0.002067382, 0.002044133, 0.002029622, 0.002011882, 0.001988088, 0.001974626, 0.001956267, 0.001947874, 0.001938381, 0.001934206", \
                        "0.002299922, 0.002235614, 0.002211959, 0.002192208, 0.002152672, 0.002125342, 0.002105347, 0.002089943, 0.002062237, 0.002044941, 0.002024105, 0.001998358, 0.001983996, 0.00196372, 0.001953746, 0.00194223, 0.001938497", \
                        "0.002337305, 0.002271306, 0.002246199, 0.002224933, 0.002181569, 0.002151037, 0.002128398, 0.002110926, 0.002079169, 0.002059244, 0.002035291, 0.002006262, 0.001991673, 0.001970287, 0.001959118, 0.001945803, 0.001940462", \
                        "0.002368051, 0.002302204, 0.002276309, 0.002254065, 0.002207892, 0.002174768, 0.002149917, 0.002130589, 0.00209517, 0.002072796, 0.002045833, 0.002013615, 0.00199821, 0.001976093, 0.001964054, 0.001949167, 0.001943018" \
                    );
                }
                receiver_capacitance2_fall ("del_14x17_inv_1") {
                    values ( \
                        "0.001802564, 0.001794026, 0.00179117, 0.001788711, 0.00178393, 0.001780089, 0.00177727, 0.00177503, 0.001770826, 0.001768134, 0.001764917, 0.001761315, 0.00175987, 0.001758377, 0.001757805, 0.001757223, 0.001757003", \
                        "0.001932314, 0.001886569, 0.00187204, 0.001860644, 0.001839481, 0.001825923, 0.001816401, 0.001809329, 0.001797078, 0.001789391, 0.00178047, 0.001770528, 0.001766503, 0.001762298, 0.001760676, 0.00175903, 0.001758407", \
                        "0.002077392, 0.0019954, 0.001968385, 0.001946951, 0.001906803, 0.001880999, 0.001863002, 0.001849717, 0.001826817, 0.001813268, 0.001797891, 0.001780623, 0.001773667, 0.001766374, 0.001763546, 0.00176066, 0.001759563", \
                        "0.002214983, 0.002096478, 0.002059185, 0.002029506, 0.001972935, 0.001935919, 0.001909868, 0.00189055, 0.001857165, 0.00183738, 0.001814962, 0.0017906, 0.001780698, 0.001770335, 0.001766316, 0.001762209, 0.001760645", \
                        "0.002400824, 0.002323679, 0.002274533, 0.002224309, 0.002116972, 0.002055392, 0.002013395, 0.00198185, 0.001926302, 0.001892877, 0.001854637, 0.001813234, 0.001796841, 0.001779425, 0.001772624, 0.001765718, 0.001763087", \
                        "0.002441624, 0.002419286, 0.002399048, 0.002372612, 0.002280424, 0.002184073, 0.002113156, 0.002067628, 0.001992482, 0.001946829, 0.00189376, 0.001835752, 0.00181256, 0.001788381, 0.001778894, 0.001769199, 0.001765505", \
                        "0.002453237, 0.002452703, 0.002451623, 0.002449532, 0.002435836, 0.002405646, 0.002358147, 0.002298653, 0.002145923, 0.002063762, 0.001980533, 0.001886954, 0.001848713, 0.00180875, 0.001793232, 0.001777148, 0.001771016", \
                        "0.002455, 0.002455361, 0.002455461, 0.002455467, 0.002454425, 0.002449882, 0.002438815, 0.002418811, 0.00232223, 0.00220223, 0.002062225, 0.001936521, 0.001884252, 0.001828782, 0.00180724, 0.001785056, 0.001776501", \
                        "0.002455508, 0.002456038, 0.002456266, 0.002456476, 0.00245695, 0.002457305, 0.002457433, 0.002457036, 0.00244891, 0.002420489, 0.002295083, 0.002043984, 0.001962883, 0.001874394, 0.001839166, 0.00180291, 0.001789038", \
                        "0.002455151, 0.002455692, 0.00245593, 0.002456155, 0.002456679, 0.002457129, 0.002457511, 0.002457832, 0.002458026, 0.002455057, 0.002421014, 0.002165126, 0.002036883, 0.001918653, 0.001870614, 0.001820512, 0.001801272", \
                        "0.00245473, 0.002455238, 0.002455468, 0.002455684, 0.002456205, 0.002456661, 0.002457062, 0.002457418, 0.002458183, 0.002458539, 0.002453685, 0.002320918, 0.002127911, 0.001967715, 0.001906024, 0.001840639, 0.001815242", \
                        "0.002454389, 0.002454859, 0.002455077, 0.00245528, 0.00245578, 0.002456221, 0.002456616, 0.002456972, 0.00245777, 0.00245839, 0.002458502, 0.002406743, 0.002244816, 0.002014793, 0.001940393, 0.001860523, 0.001829157", \
                        "0.00245414, 0.002454577, 0.002454777, 0.002454969, 0.002455441, 0.002455863, 0.002456245, 0.002456592, 0.002457384, 0.002458026, 0.0024589, 0.002441511, 0.00234092, 0.002061033, 0.001973841, 0.001880136, 0.001842993", \
                        "0.00245392, 0.002454325, 0.002454513, 0.002454693, 0.002455137, 0.00245554, 0.002455905, 0.002456241, 0.002457016, 0.002457655, 0.002458642, 0.002453875, 0.002399586, 0.002111498, 0.002006344, 0.001899436, 0.001856656" \
                    );
                }
                receiver_capacitance2_rise ("del_14x17_inv_1") {
                    values ( \
                        "0.001998804, 0.001904595, 0.001871047, 0.001843278, 0.001788091, 0.00175043, 0.00172328, 0.001702854, 0.001667392, 0.001646473, 0.001623383, 0.001599916, 0.001591203, 0.00158263, 0.001579468, 0.001576343, 0.001575183", \
                        "0.002282524, 0.002119815, 0.002056806, 0.002009723, 0.001920999, 0.001861408, 0.001818418, 0.001785954, 0.001728832, 0.001694671, 0.001656185, 0.001615393, 0.001599551, 0.001583569, 0.00157756, 0.001571539, 0.00156928", \
                        "0.002292432, 0.002269608, 0.002245794, 0.00221274, 0.002096602, 0.001993113, 0.001928619, 0.001883078, 0.001803207, 0.001754814, 0.001699245, 0.001639689, 0.001616143, 0.0015918, 0.001582546, 0.001573217, 0.001569701", \
                        "0.002245704, 0.002246565, 0.00224442, 0.002239692, 0.002208245, 0.002145703, 0.002065286, 0.001990284, 0.001876428, 0.001814475, 0.001742897, 0.00166456, 0.001633767, 0.00160134, 0.001588871, 0.00157625, 0.00157148", \
                        "0.002176675, 0.002187545, 0.00219121, 0.002194063, 0.002198696, 0.002198929, 0.002192439, 0.002176102, 0.002080982, 0.001963342, 0.001841525, 0.001722663, 0.001674438, 0.001624402, 0.001604672, 0.001584537, 0.001576894", \
                        "0.002137896, 0.002151652, 0.002157227, 0.002161453, 0.002170941, 0.002176785, 0.002180283, 0.002181621, 0.002167611, 0.002115587, 0.001953615, 0.001779712, 0.00171522, 0.001647144, 0.001620886, 0.001593356, 0.001582865", \
                        "0.00208518, 0.002102787, 0.002108981, 0.002114284, 0.002125574, 0.002134318, 0.002141388, 0.002147118, 0.002157883, 0.002163202, 0.002144706, 0.001917024, 0.001806796, 0.001699727, 0.001657452, 0.001614016, 0.001597082", \
                        "0.002047091, 0.002072457, 0.002080841, 0.002087598, 0.002100818, 0.002110171, 0.002117484, 0.002123577, 0.002136126, 0.002145075, 0.002154683, 0.002072939, 0.001901829, 0.001750803, 0.001693652, 0.00163427, 0.001611357", \
                        "0.001973639, 0.002014668, 0.002028375, 0.002039381, 0.002060444, 0.002074441, 0.002084538, 0.002092271, 0.002106645, 0.002116474, 0.002130267, 0.002146818, 0.002112581, 0.00186559, 0.001773686, 0.001679727, 0.00164315", \
                        "0.001913847, 0.001965858, 0.001983705, 0.001998179, 0.002026182, 0.002044919, 0.002058407, 0.002068635, 0.002087027, 0.002098699, 0.002113693, 0.002135721, 0.00214337, 0.00201372, 0.00185264, 0.001724327, 0.001674406", \
                        "0.001857629, 0.001917617, 0.001938934, 0.001956465, 0.001990935, 0.00201435, 0.002031343, 0.002044274, 0.002067478, 0.002081945, 0.002099596, 0.002123234, 0.002136282, 0.002113475, 0.001969124, 0.00177449, 0.001710012", \
                        "0.001812026, 0.00187631, 0.001899956, 0.001919696, 0.00195921, 0.001986518, 0.002006537, 0.002021872, 0.002049539, 0.002066795, 0.002087551, 0.002113521, 0.002127368, 0.002138025, 0.002069311, 0.001823898, 0.001744963", \
                        "0.001774762, 0.001840738, 0.001865834, 0.00188709, 0.001930433, 0.001960944, 0.001983562, 0.002001014, 0.002032733, 0.002052622, 0.002076501, 0.002105402, 0.002119862, 0.002139041, 0.002117791, 0.001877303, 0.001779316", \
                        "0.001744085, 0.00180991, 0.001835795, 0.00185803, 0.001904183, 0.001937286, 0.001962117, 0.001981425, 0.002016808, 0.002039148, 0.002066041, 0.002098139, 0.002113423, 0.002134931, 0.002134845, 0.001943445, 0.001813311" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_14x17_inv_1") {
                    values ( \
                        "0.01130679, 0.0156984, 0.01789233, 0.02008939, 0.02594325, 0.0317969, 0.03764809, 0.04349789, 0.05911654, 0.07473416, 0.1059667, 0.1893647, 0.2727614, 0.4954556, 0.7181481, 1.312809, 1.907472", \
                        "0.01163642, 0.01570181, 0.01789286, 0.02008932, 0.0259454, 0.03180645, 0.03766104, 0.04351707, 0.05914525, 0.074773, 0.1060061, 0.1894012, 0.2727967, 0.4954905, 0.7181822, 1.312843, 1.907506", \
                        "0.01434564, 0.01757931, 0.01935443, 0.02120652, 0.02640271, 0.03187249, 0.03766232, 0.04351876, 0.05914725, 0.07478328, 0.1060419, 0.1894439, 0.2728376, 0.4955287, 0.7182223, 1.312882, 1.907545", \
                        "0.01792435, 0.02056118, 0.02206229, 0.02366051, 0.02828897, 0.03327342, 0.03851672, 0.04393131, 0.05915323, 0.0747842, 0.1060423, 0.189494, 0.2728872, 0.4955736, 0.7182596, 1.312921, 1.907585", \
                        "0.02354992, 0.02762671, 0.02945259, 0.03120053, 0.03496107, 0.03899422, 0.04338833, 0.04805774, 0.06144938, 0.07574584, 0.1060515, 0.1895241, 0.2729858, 0.495676, 0.7183614, 1.313012, 1.907675", \
                        "0.02875674, 0.03345805, 0.03554709, 0.037511, 0.04233367, 0.04662805, 0.05032603, 0.05434137, 0.06624748, 0.07931005, 0.1074733, 0.1895239, 0.2729709, 0.4957721, 0.718456, 1.313115, 1.907769", \
                        "0.03915088, 0.04532009, 0.04800246, 0.05052161, 0.05654439, 0.06188279, 0.06676596, 0.07132005, 0.08212191, 0.09281071, 0.1170017, 0.1914964, 0.2729846, 0.4959007, 0.7187201, 1.313315, 1.907995", \
                        "0.04794349, 0.05548547, 0.05876772, 0.06180104, 0.06902279, 0.075349, 0.08104141, 0.08631996, 0.0989072, 0.1101263, 0.1312733, 0.1989824, 0.275488, 0.4958534, 0.718739, 1.313531, 1.908191", \
                        "0.06476859, 0.07498266, 0.07945094, 0.08357282, 0.09335956, 0.1018218, 0.1094065, 0.1162784, 0.1324153, 0.1463396, 0.1705656, 0.2282895, 0.2948787, 0.4982731, 0.7187542, 1.31382, 1.908795", \
                        "0.07908067, 0.09132546, 0.09672741, 0.1017622, 0.1137297, 0.1241658, 0.1334446, 0.1418591, 0.1613691, 0.178038, 0.2063677, 0.2668435, 0.3254046, 0.5121467, 0.7213077, 1.313976, 1.909021", \
                        "0.09399338, 0.1080128, 0.1142798, 0.1201557, 0.1342763, 0.1466458, 0.1576729, 0.1677181, 0.1908782, 0.2105348, 0.243524, 0.3121544, 0.3686393, 0.5387981, 0.7351184, 1.314018, 1.908919", \
                        "0.1079241, 0.1233571, 0.1303356, 0.1369005, 0.1527821, 0.1667825, 0.1793833, 0.1908468, 0.2174219, 0.2398983, 0.2774216, 0.353909, 0.4152469, 0.5729422, 0.7578052, 1.315495, 1.90915", \
                        "0.1212431, 0.1378368, 0.1454036, 0.1525237, 0.1698959, 0.1853573, 0.1992957, 0.2120411, 0.2417136, 0.2668559, 0.3086807, 0.3930376, 0.4594395, 0.6126165, 0.7868047, 1.323594, 1.90924", \
                        "0.1341316, 0.1517082, 0.1597534, 0.1673622, 0.1860525, 0.2027415, 0.2179015, 0.2317881, 0.2643147, 0.2919075, 0.337938, 0.4298432, 0.5013333, 0.6562136, 0.8208911, 1.338011, 1.910115" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
