/* elt_inv_x1_split_tt: written by mlp lib from the project's own ngspice runs.
   Units, thresholds, derate and operating conditions are read from the header
   of the kit's sky130_fd_sc_hd Liberty of the same corner. */
library ("elt_inv_x1_split_tt") {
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
    lu_table_template ("del_15x19_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5");
        index_2 ("0.0005, 0.0007087925, 0.000917585, 0.00133517, 0.00245025, 0.00300779, 0.00356533, 0.005054152, 0.006542975, 0.008031797, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.03603948, 0.04665575, 0.0678883, 0.1245862, 0.181284");
    }
    cell ("elt_inv_x1") {
        /* index sized from the kit's own; midpoints of each round outside 5 % or 2 ps (0.05 fF on receiver tables), and outside 80 % of it at their cell's smallest value: 7 x 7 (11 and 49 of 288), 11 x 13 (3 and 9 of 960), 15 x 19 (0 and 0 of 2016) */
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
            /* rise_capacitance and fall_capacitance: charge into the pin from the ramp's start until 5 ns after the switching is over, over VDD, at input_net_transition 0.122474 and total_output_net_capacitance 0.00952062; state rise none, fall none (Y free into the reference load; largest of 1, spread 0.00% rise, 0.00% fall); creep to 50 ns +0.000% rise, -0.000% fall */
            capacitance : 0.003686706;
            fall_capacitance : 0.003686651;
            rise_capacitance : 0.003686706;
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
                cell_fall ("del_15x19_inv_1") {
                    values ( \
                        "0.007184667, 0.007603302, 0.007989723, 0.008656922, 0.01023352, 0.01100392, 0.01176759, 0.01378622, 0.0157887, 0.01778316, 0.01976077, 0.02507317, 0.03037661, 0.04097518, 0.05511776, 0.0692569, 0.09753114, 0.173025, 0.2485166", \
                        "0.008411234, 0.008969653, 0.009485278, 0.01041746, 0.01248998, 0.01338082, 0.01418347, 0.01620269, 0.01820734, 0.02020352, 0.0221948, 0.02747146, 0.03277641, 0.04337544, 0.05751999, 0.07165994, 0.09993463, 0.1754281, 0.2509214", \
                        "0.009237047, 0.009913956, 0.0105385, 0.01166822, 0.01417393, 0.01524694, 0.01623861, 0.01859947, 0.02064652, 0.02264044, 0.02463054, 0.02993393, 0.03522804, 0.04578323, 0.05992637, 0.07406532, 0.1023407, 0.1778351, 0.2533271", \
                        "0.01035399, 0.01125591, 0.01209007, 0.01360026, 0.01694579, 0.01837372, 0.01968905, 0.02280723, 0.02552339, 0.02796582, 0.03020441, 0.03558126, 0.04086624, 0.05143499, 0.06548675, 0.0796242, 0.1078948, 0.183385, 0.2588749", \
                        "0.0108575, 0.01194792, 0.01295672, 0.01478352, 0.01883582, 0.0205639, 0.0221554, 0.02591499, 0.02918147, 0.03210989, 0.03478878, 0.04108523, 0.04654254, 0.05709083, 0.07118519, 0.08519724, 0.1134578, 0.1889404, 0.2644277", \
                        "0.01080573, 0.01225733, 0.01359987, 0.01603371, 0.02143935, 0.0237453, 0.02586675, 0.0308733, 0.03520558, 0.03907702, 0.042606, 0.0508641, 0.05797952, 0.07010918, 0.08425945, 0.09832956, 0.1263263, 0.2017668, 0.2772427", \
                        "0.009782064, 0.01154153, 0.01316789, 0.0161163, 0.02265798, 0.02545001, 0.02801765, 0.03407379, 0.03930895, 0.04397856, 0.04819265, 0.05814684, 0.0666644, 0.08114547, 0.09726186, 0.1114419, 0.1395595, 0.2146321, 0.290074", \
                        "0.005441944, 0.00780642, 0.009990049, 0.01394218, 0.02269376, 0.02642248, 0.0298511, 0.03792923, 0.04490578, 0.05111626, 0.05676179, 0.06990169, 0.0811377, 0.100141, 0.1211864, 0.1392213, 0.1698408, 0.244871, 0.3197511", \
                        "-0.0004945753, 0.002387945, 0.005048933, 0.009858333, 0.02049909, 0.02502663, 0.02918597, 0.0389787, 0.04742557, 0.05493865, 0.06176635, 0.07762587, 0.09115741, 0.1139917, 0.1391942, 0.1607329, 0.1971855, 0.2750905, 0.350183", \
                        "-0.01737261, -0.01349187, -0.009907764, -0.003427218, 0.01089028, 0.01697589, 0.02255956, 0.03569498, 0.04699698, 0.05704201, 0.06615208, 0.08728767, 0.1052744, 0.1355178, 0.1687554, 0.1970517, 0.2447364, 0.3424387, 0.4199196", \
                        "-0.03673417, -0.03202612, -0.02767745, -0.01980373, -0.002381222, 0.005025471, 0.01182077, 0.02779528, 0.04153657, 0.05374273, 0.06479154, 0.09039889, 0.1121686, 0.1486981, 0.1887292, 0.2227294, 0.2799092, 0.3965289, 0.4873449", \
                        "-0.06080288, -0.05528445, -0.05017531, -0.04091578, -0.02037596, -0.01163841, -0.00361381, 0.01524972, 0.03148133, 0.04587853, 0.05892354, 0.08910736, 0.1147295, 0.1576534, 0.2046239, 0.2444528, 0.3112368, 0.4470525, 0.552432", \
                        "-0.08608149, -0.07985767, -0.07408368, -0.06360868, -0.04031314, -0.03037817, -0.02125252, 0.0002144478, 0.01867627, 0.03506862, 0.04991232, 0.0842472, 0.1133504, 0.162089, 0.2153352, 0.2604013, 0.3359015, 0.4890163, 0.6074991", \
                        "-0.1121975, -0.1053442, -0.0989857, -0.08741437, -0.06162498, -0.05061368, -0.04048583, -0.01664834, 0.003890379, 0.02210418, 0.03860864, 0.07676167, 0.1091182, 0.1632167, 0.2222631, 0.2721799, 0.3557101, 0.5247427, 0.6553011", \
                        "-0.1389364, -0.131519, -0.124624, -0.1120656, -0.08399117, -0.07198687, -0.06093491, -0.0348808, -0.01245007, 0.007490201, 0.02553232, 0.06726622, 0.1026387, 0.1617824, 0.2262507, 0.2807138, 0.3717727, 0.555711, 0.6975338" \
                    );
                }
                cell_rise ("del_15x19_inv_1") {
                    values ( \
                        "0.02097691, 0.02276316, 0.02453653, 0.02803896, 0.03716765, 0.04164332, 0.04607279, 0.05773121, 0.06921126, 0.08057015, 0.09184466, 0.1216922, 0.1513223, 0.2102795, 0.2887196, 0.3670254, 0.5234722, 0.9409039, 1.358207", \
                        "0.02361069, 0.02533492, 0.0270459, 0.03043834, 0.03934951, 0.04376148, 0.04814496, 0.05973908, 0.07121175, 0.08259182, 0.09390028, 0.1238567, 0.1535878, 0.2127003, 0.2912749, 0.3696678, 0.5262191, 0.9437673, 1.36112", \
                        "0.02649612, 0.02817702, 0.02985075, 0.03317806, 0.04196357, 0.0462986, 0.05063654, 0.06215073, 0.07357832, 0.08493771, 0.09624172, 0.126224, 0.1560028, 0.2152096, 0.2938814, 0.3723431, 0.5289826, 0.9466393, 1.364035", \
                        "0.03347944, 0.03509181, 0.03670606, 0.03993483, 0.04852558, 0.05280297, 0.05707219, 0.06837726, 0.07970657, 0.09098987, 0.1022458, 0.1321737, 0.1619629, 0.2212507, 0.3000483, 0.3786181, 0.5354115, 0.9532753, 1.370766", \
                        "0.03979407, 0.04181325, 0.04370061, 0.04694526, 0.05539802, 0.05962559, 0.0638479, 0.07510721, 0.08633651, 0.09748793, 0.108684, 0.1385293, 0.1682765, 0.2275513, 0.3063941, 0.3850196, 0.5419125, 0.959938, 1.37751", \
                        "0.05173986, 0.05437612, 0.05683307, 0.06132795, 0.07150895, 0.07580745, 0.07995678, 0.09105534, 0.1020868, 0.1132001, 0.1242956, 0.1539402, 0.1835331, 0.2426702, 0.3214746, 0.4001192, 0.5571203, 0.975385, 1.393102", \
                        "0.06194893, 0.0651221, 0.06807506, 0.07346716, 0.0856175, 0.09087537, 0.09575584, 0.1073269, 0.1182619, 0.1293032, 0.1404847, 0.1698402, 0.1993475, 0.2583003, 0.3369523, 0.4155611, 0.5725612, 0.9909405, 1.408758", \
                        "0.08194174, 0.08614752, 0.09005854, 0.09720118, 0.113239, 0.1201455, 0.1265373, 0.1417305, 0.1549005, 0.1668744, 0.1778827, 0.2071665, 0.2365052, 0.2952118, 0.3736156, 0.4519811, 0.6087244, 1.02711, 1.445033", \
                        "0.09929728, 0.1043156, 0.1089994, 0.1175666, 0.1368574, 0.1451691, 0.1528503, 0.1710865, 0.1868407, 0.2010895, 0.2141317, 0.244891, 0.274073, 0.3325883, 0.4108197, 0.4890672, 0.6455981, 1.063596, 1.48153", \
                        "0.134847, 0.1412281, 0.1472278, 0.158281, 0.183459, 0.1943872, 0.2045112, 0.2285567, 0.2493589, 0.2680936, 0.2851936, 0.3252235, 0.3596594, 0.4195243, 0.4973958, 0.5753829, 0.7315497, 1.1488, 1.566206", \
                        "0.1674519, 0.1748096, 0.1817421, 0.1946054, 0.2242195, 0.2371807, 0.2492335, 0.2779852, 0.3030967, 0.3254531, 0.34598, 0.3939573, 0.4351334, 0.5050493, 0.5845194, 0.6622975, 0.81811, 1.234914, 1.651893", \
                        "0.2032091, 0.2114333, 0.2192105, 0.2336924, 0.267335, 0.2821724, 0.2960197, 0.3292587, 0.358435, 0.3845001, 0.4084391, 0.4644773, 0.5125101, 0.5938487, 0.6840258, 0.7628621, 0.9182863, 1.33453, 1.751269", \
                        "0.2377795, 0.2467225, 0.2551896, 0.2709959, 0.3079158, 0.324309, 0.339645, 0.3766518, 0.409293, 0.4385311, 0.4654849, 0.5286487, 0.582854, 0.674563, 0.7759105, 0.8627461, 1.018825, 1.434478, 1.850931", \
                        "0.2715631, 0.2811193, 0.2901795, 0.3071163, 0.3468425, 0.3645355, 0.3811622, 0.4213932, 0.4570622, 0.4891289, 0.5187574, 0.5883161, 0.6481308, 0.7493018, 0.8610585, 0.9564822, 1.119531, 1.534657, 1.950757", \
                        "0.3047711, 0.314865, 0.324453, 0.3423887, 0.3845695, 0.4034158, 0.4211464, 0.4642196, 0.5025598, 0.5373555, 0.5691069, 0.6445588, 0.7095197, 0.8195041, 0.9409395, 1.044521, 1.219809, 1.634956, 2.050732" \
                    );
                }
                fall_transition ("del_15x19_inv_1") {
                    values ( \
                        "0.003240054, 0.003483623, 0.003747674, 0.004317293, 0.00599485, 0.006883892, 0.007794834, 0.01035586, 0.0129393, 0.015524, 0.01811465, 0.02501013, 0.03190333, 0.04568926, 0.0640986, 0.0825066, 0.1193246, 0.2176397, 0.3159554", \
                        "0.004337326, 0.004706903, 0.005056102, 0.005706476, 0.007101973, 0.007845864, 0.00862846, 0.01084406, 0.01318626, 0.01561794, 0.01811387, 0.02502608, 0.03192054, 0.04570501, 0.064107, 0.08251947, 0.1193336, 0.21765, 0.3159651", \
                        "0.00528746, 0.005710825, 0.006110037, 0.006852484, 0.008578519, 0.009310296, 0.009971536, 0.011914, 0.01403173, 0.01626962, 0.01859399, 0.02509218, 0.03191083, 0.04571085, 0.06412888, 0.08253041, 0.1193477, 0.2176595, 0.3159759", \
                        "0.007314457, 0.007846933, 0.008344983, 0.009262524, 0.01138609, 0.01232359, 0.01320509, 0.01533128, 0.0171684, 0.01900432, 0.02097307, 0.02666201, 0.03278403, 0.04581914, 0.06415875, 0.08257373, 0.1193835, 0.2176893, 0.3159996", \
                        "0.009161335, 0.009788545, 0.0103743, 0.01144778, 0.01391002, 0.01499155, 0.01600143, 0.0184506, 0.02062499, 0.02260547, 0.02440028, 0.02937474, 0.03490594, 0.04697089, 0.06432345, 0.08262234, 0.1194234, 0.2177175, 0.3160202", \
                        "0.01298209, 0.01380467, 0.0145645, 0.01595076, 0.01907788, 0.0204386, 0.02170784, 0.02476388, 0.02746805, 0.02992705, 0.03220055, 0.03762225, 0.04235366, 0.05249071, 0.06776685, 0.08425735, 0.1196537, 0.217788, 0.3161009", \
                        "0.01643649, 0.01742332, 0.01833231, 0.01998714, 0.02368673, 0.02529062, 0.02677829, 0.0303423, 0.03349157, 0.03635069, 0.0390268, 0.04525925, 0.0507625, 0.06033722, 0.07382452, 0.08883868, 0.1216119, 0.2178739, 0.3161874", \
                        "0.02364538, 0.02495044, 0.02614968, 0.02831677, 0.03313125, 0.03519535, 0.03711155, 0.04166972, 0.04567521, 0.0492951, 0.05262669, 0.06052064, 0.0674145, 0.07934248, 0.09287605, 0.1052357, 0.1331527, 0.2202732, 0.3164533", \
                        "0.0302419, 0.03181123, 0.03325365, 0.03585636, 0.04160786, 0.04406029, 0.04633028, 0.05172729, 0.05645155, 0.06071423, 0.06461265, 0.07386485, 0.08193162, 0.09583388, 0.1115445, 0.1252445, 0.1501703, 0.2291201, 0.3189694", \
                        "0.04413518, 0.04622739, 0.04814023, 0.05158426, 0.05916669, 0.06237921, 0.06534529, 0.07234492, 0.07845531, 0.0839342, 0.08895257, 0.1007708, 0.1110375, 0.1286888, 0.1485619, 0.165799, 0.1955899, 0.2636127, 0.3415312", \
                        "0.05692045, 0.05944256, 0.06176778, 0.06594158, 0.0750897, 0.07895624, 0.08251274, 0.09088763, 0.0981572, 0.10465, 0.1106059, 0.1245847, 0.1366751, 0.1574187, 0.1807518, 0.2009618, 0.2356572, 0.3091199, 0.3772748", \
                        "0.07077788, 0.0737447, 0.07646373, 0.08139692, 0.09216343, 0.09671696, 0.1008901, 0.1106871, 0.1191276, 0.1266846, 0.1335797, 0.1497092, 0.1636572, 0.187541, 0.2143005, 0.2374248, 0.2771769, 0.360699, 0.4280979", \
                        "0.08398464, 0.08734052, 0.09043734, 0.09603408, 0.1082968, 0.1134642, 0.1181919, 0.1292945, 0.1388657, 0.1473716, 0.1550974, 0.1732182, 0.1888334, 0.2154756, 0.2452717, 0.2710694, 0.315243, 0.4078218, 0.4821222", \
                        "0.09674865, 0.1004456, 0.103871, 0.1100538, 0.123694, 0.1294576, 0.1347246, 0.1470555, 0.1576232, 0.1670435, 0.1755651, 0.1955183, 0.2126198, 0.2418058, 0.2744504, 0.3026326, 0.3508361, 0.4517859, 0.5324094", \
                        "0.1091657, 0.1131645, 0.1168857, 0.1236357, 0.138541, 0.1448577, 0.1506258, 0.1640965, 0.1756698, 0.185912, 0.1951973, 0.2168649, 0.2354257, 0.2669849, 0.3022094, 0.3325851, 0.3845322, 0.4930582, 0.5795916" \
                    );
                }
                receiver_capacitance1_fall ("del_15x19_inv_1") {
                    values ( \
                        "0.00318711, 0.003184563, 0.00318817, 0.003194801, 0.003209804, 0.003216208, 0.003222025, 0.003235162, 0.003245537, 0.003253849, 0.003260613, 0.003273603, 0.003282101, 0.003292448, 0.003299967, 0.00330436, 0.003309265, 0.003314425, 0.003316424", \
                        "0.003242291, 0.003243842, 0.003245213, 0.003247487, 0.003248942, 0.003263772, 0.003255602, 0.003262906, 0.003268963, 0.003274082, 0.003278455, 0.003287453, 0.003293808, 0.003302086, 0.003308492, 0.003312392, 0.003316883, 0.003332008, 0.003323704", \
                        "0.003269332, 0.003270411, 0.003271355, 0.003272942, 0.003275642, 0.003271655, 0.003273806, 0.003278698, 0.00328275, 0.003286226, 0.003289262, 0.003295773, 0.003300631, 0.003307319, 0.00331279, 0.003316249, 0.003320354, 0.003324965, 0.003326835", \
                        "0.00329938, 0.003301531, 0.003300508, 0.003301402, 0.003302891, 0.003303265, 0.003303506, 0.003297773, 0.003299995, 0.00330188, 0.003303527, 0.003307155, 0.003310027, 0.003314329, 0.003318214, 0.003320861, 0.003324207, 0.003328242, 0.003329964", \
                        "0.003313963, 0.00331431, 0.003314626, 0.003315174, 0.003316102, 0.003316348, 0.00331649, 0.003316405, 0.003315914, 0.003310216, 0.00331131, 0.003313703, 0.003315611, 0.003318577, 0.003321429, 0.003323488, 0.003326237, 0.003329775, 0.003331359", \
                        "0.003330212, 0.003330265, 0.003330327, 0.003330484, 0.003330769, 0.003330826, 0.003330837, 0.003330688, 0.003325177, 0.003325179, 0.00332504, 0.003324467, 0.003323491, 0.003324328, 0.003325901, 0.003330316, 0.003328935, 0.003331575, 0.003332886", \
                        "0.003338149, 0.003338098, 0.003338048, 0.003337978, 0.003337896, 0.003337858, 0.00333781, 0.003337577, 0.00333327, 0.003333106, 0.003339113, 0.003332363, 0.003331627, 0.0033298, 0.003328569, 0.003329362, 0.003330595, 0.003332595, 0.003333681", \
                        "0.003346922, 0.003346781, 0.003346658, 0.003346436, 0.003345967, 0.003347384, 0.003345616, 0.003345261, 0.003342255, 0.003342002, 0.003341759, 0.003341135, 0.003340501, 0.003339236, 0.003337423, 0.003335561, 0.003332936, 0.003334032, 0.003334742", \
                        "0.003351114, 0.003350956, 0.003351441, 0.003350548, 0.003349982, 0.003349748, 0.003349542, 0.003349066, 0.003346679, 0.003346377, 0.003346103, 0.003345447, 0.003344851, 0.003343735, 0.003344462, 0.003340855, 0.003337939, 0.003334951, 0.003335413", \
                        "0.003355735, 0.003355582, 0.003355439, 0.003355169, 0.003354552, 0.003354284, 0.003354349, 0.003353511, 0.003351688, 0.00335199, 0.003351065, 0.003350388, 0.003349814, 0.003348834, 0.003347701, 0.003346655, 0.003344666, 0.003339585, 0.003336419", \
                        "0.003358382, 0.003358234, 0.003358095, 0.003357831, 0.003357224, 0.00335696, 0.003356713, 0.003356138, 0.003355647, 0.003354113, 0.003353797, 0.003353011, 0.003352398, 0.003351422, 0.003350388, 0.003349495, 0.003347887, 0.003343994, 0.003340262", \
                        "0.003360174, 0.003360044, 0.003359919, 0.003359683, 0.003359124, 0.003358876, 0.003358643, 0.003358091, 0.003357611, 0.003356193, 0.003355871, 0.003355124, 0.00335451, 0.00335351, 0.003352424, 0.003351543, 0.003350077, 0.003346897, 0.003343968", \
                        "0.003361299, 0.003361184, 0.003361384, 0.003360862, 0.003360354, 0.003360124, 0.00335991, 0.00335939, 0.003358935, 0.003357568, 0.003357264, 0.003356547, 0.003355949, 0.003354963, 0.003353931, 0.003353079, 0.003351667, 0.003348759, 0.003351916", \
                        "0.003362072, 0.00336197, 0.00336187, 0.003361679, 0.003361215, 0.003361004, 0.003360805, 0.00336032, 0.00335989, 0.003358553, 0.003358265, 0.003357588, 0.00335701, 0.003356051, 0.003355047, 0.003354218, 0.003352878, 0.003350164, 0.003351703", \
                        "0.003362637, 0.003362543, 0.003362452, 0.003362279, 0.003361854, 0.003361659, 0.003361474, 0.003361021, 0.003360617, 0.003360249, 0.003359023, 0.003358378, 0.003357823, 0.0033569, 0.003355918, 0.003357714, 0.003353817, 0.003351282, 0.003352543" \
                    );
                }
                receiver_capacitance1_rise ("del_15x19_inv_1") {
                    values ( \
                        "0.002831144, 0.002861269, 0.002887999, 0.002932695, 0.003012184, 0.003038173, 0.003058469, 0.003095113, 0.003117132, 0.003131409, 0.003137244, 0.003155519, 0.003165699, 0.003176601, 0.00318367, 0.003187515, 0.003191583, 0.003195633, 0.003197142", \
                        "0.002934051, 0.002950777, 0.002966649, 0.002995188, 0.00305176, 0.003071792, 0.003087978, 0.003118492, 0.003137731, 0.003150632, 0.003159698, 0.003168009, 0.003177249, 0.003187244, 0.003193776, 0.003197344, 0.003201132, 0.003213833, 0.003206323", \
                        "0.003012294, 0.003020466, 0.003028961, 0.003045883, 0.003084067, 0.00309886, 0.003111252, 0.003135621, 0.00315168, 0.00316279, 0.003170786, 0.003183682, 0.003190262, 0.003192587, 0.003198555, 0.003201838, 0.00320534, 0.003208853, 0.003210169", \
                        "0.003140182, 0.003136829, 0.003135206, 0.003135228, 0.003143867, 0.003149369, 0.003154654, 0.003166881, 0.003176173, 0.003183191, 0.003188529, 0.0031978, 0.003206739, 0.0032079, 0.003204496, 0.003207129, 0.003209982, 0.003212891, 0.003213993", \
                        "0.003224987, 0.003215732, 0.003208717, 0.003199283, 0.003189759, 0.003188935, 0.003189229, 0.003192225, 0.00319592, 0.00319934, 0.00320227, 0.003207926, 0.003211426, 0.003215029, 0.003219652, 0.003210338, 0.003212562, 0.003214881, 0.003215774", \
                        "0.003328753, 0.003316545, 0.003306457, 0.003290286, 0.003261938, 0.003253367, 0.003246671, 0.003236297, 0.003231478, 0.003228923, 0.00322751, 0.003226147, 0.003225999, 0.003226171, 0.003226142, 0.003225706, 0.003216634, 0.003217613, 0.003218026", \
                        "0.003393574, 0.003375789, 0.003361985, 0.003341758, 0.003309897, 0.003299236, 0.003290497, 0.003273379, 0.003262563, 0.003255229, 0.00324895, 0.003242166, 0.00323839, 0.003235033, 0.003235075, 0.00323178, 0.003229722, 0.003219736, 0.003219635", \
                        "0.003514924, 0.003485171, 0.003461745, 0.003427219, 0.003375284, 0.003359872, 0.003348038, 0.003326245, 0.003311826, 0.003301025, 0.003292535, 0.0032767, 0.003267067, 0.003256024, 0.003248577, 0.003244527, 0.003239905, 0.003233497, 0.003222768", \
                        "0.003613489, 0.003575617, 0.003545145, 0.003499287, 0.003428497, 0.003407208, 0.003390882, 0.003361368, 0.003342833, 0.003329824, 0.003319946, 0.003301511, 0.003289151, 0.00327363, 0.003262293, 0.003255615, 0.003248314, 0.003239624, 0.00323499", \
                        "0.003782301, 0.00373631, 0.003697341, 0.003635527, 0.00353315, 0.003500883, 0.003475734, 0.003429554, 0.003400412, 0.003380277, 0.003365463, 0.00333974, 0.003323907, 0.003303992, 0.003287763, 0.003277304, 0.003264759, 0.003250508, 0.003244171", \
                        "0.003899927, 0.00385068, 0.00380956, 0.003741541, 0.003620752, 0.003580728, 0.003548943, 0.003489357, 0.003451026, 0.003424269, 0.003404499, 0.003370305, 0.003349812, 0.003325581, 0.003306864, 0.003294515, 0.003278782, 0.003259667, 0.003251367", \
                        "0.003982377, 0.00395402, 0.003911516, 0.003836807, 0.003705651, 0.003659844, 0.003622659, 0.003551791, 0.003504014, 0.003470652, 0.003445783, 0.003402431, 0.003376426, 0.003346262, 0.003324236, 0.003310336, 0.003292433, 0.003269158, 0.003258659", \
                        "0.0039985, 0.003993061, 0.003979855, 0.003919267, 0.003776806, 0.003727677, 0.003687071, 0.003606703, 0.003552461, 0.003513492, 0.00348416, 0.003432519, 0.003401301, 0.003365113, 0.003339227, 0.003323526, 0.003303938, 0.003277761, 0.003265339", \
                        "0.004001371, 0.004000396, 0.003997731, 0.003977877, 0.003837169, 0.003786214, 0.003743379, 0.003656901, 0.003597026, 0.003553338, 0.003520123, 0.003461022, 0.003424959, 0.003383756, 0.003353063, 0.003335291, 0.003313882, 0.003287322, 0.003271577", \
                        "0.004002302, 0.004002045, 0.004001467, 0.003996576, 0.003892676, 0.003837277, 0.003793098, 0.003702395, 0.003638139, 0.003590537, 0.003553965, 0.003488172, 0.003447622, 0.003400099, 0.003366223, 0.003346258, 0.00332279, 0.003292637, 0.003277408" \
                    );
                }
                receiver_capacitance2_fall ("del_15x19_inv_1") {
                    values ( \
                        "0.003151015, 0.003153052, 0.003153802, 0.003154688, 0.003154378, 0.003153429, 0.003152252, 0.003148749, 0.003145394, 0.003142448, 0.003139926, 0.003134855, 0.003131432, 0.003127195, 0.003124089, 0.003122268, 0.003120231, 0.003118076, 0.003117234", \
                        "0.003207921, 0.003200053, 0.003193902, 0.003184941, 0.003171974, 0.003167687, 0.003163932, 0.003156865, 0.003151811, 0.003147898, 0.003144739, 0.003138615, 0.003134512, 0.00312937, 0.003125517, 0.003123217, 0.003120605, 0.003118009, 0.003116693", \
                        "0.003273669, 0.003256219, 0.0032428, 0.003223427, 0.003195095, 0.00318769, 0.003181105, 0.00316902, 0.003161167, 0.003155634, 0.003151374, 0.003143523, 0.00313846, 0.003132218, 0.003127556, 0.003124765, 0.003121576, 0.00311813, 0.003116766", \
                        "0.003436682, 0.00339767, 0.003367465, 0.003323743, 0.003259804, 0.003241341, 0.003227398, 0.003203874, 0.003188497, 0.003178018, 0.003170365, 0.003157184, 0.003149243, 0.003139904, 0.003133132, 0.003129116, 0.00312454, 0.003119589, 0.003117628", \
                        "0.003590558, 0.003534825, 0.003490779, 0.00342574, 0.003328599, 0.003300232, 0.00327877, 0.003240813, 0.003217832, 0.00320326, 0.003191821, 0.003172489, 0.003161183, 0.003148292, 0.003139222, 0.003133928, 0.00312794, 0.003121462, 0.003118881", \
                        "0.003872395, 0.00381576, 0.003755351, 0.003645996, 0.003483147, 0.003434944, 0.003397918, 0.003331332, 0.003291373, 0.003263575, 0.003243547, 0.003209874, 0.003190716, 0.00316888, 0.003153949, 0.003145467, 0.003136018, 0.003125983, 0.003122006", \
                        "0.003970396, 0.003949946, 0.003921809, 0.003846224, 0.003629425, 0.003561153, 0.003510948, 0.003419847, 0.003363441, 0.00332441, 0.003294895, 0.003248086, 0.003220456, 0.003189963, 0.003169227, 0.003157341, 0.003144297, 0.003130606, 0.003125226", \
                        "0.004001519, 0.004000596, 0.003998736, 0.003990206, 0.003915644, 0.00385049, 0.003777146, 0.003612229, 0.003520422, 0.003459106, 0.003413836, 0.003335904, 0.003290128, 0.003238789, 0.003204093, 0.003184697, 0.003163731, 0.003141382, 0.003132713", \
                        "0.004004781, 0.004004785, 0.004004726, 0.004004143, 0.003991444, 0.003972565, 0.003942452, 0.003817537, 0.003680867, 0.003585922, 0.003524323, 0.003420458, 0.003358378, 0.003287758, 0.003239373, 0.003212139, 0.003182695, 0.003152257, 0.003140261", \
                        "0.004006973, 0.004007049, 0.004007118, 0.004007247, 0.004007401, 0.004007036, 0.004005765, 0.003991881, 0.003951608, 0.003882988, 0.003797718, 0.00360461, 0.003506185, 0.003396743, 0.003319588, 0.003275354, 0.003226743, 0.003176744, 0.003157681", \
                        "0.004007261, 0.004007345, 0.004007426, 0.00400758, 0.004007935, 0.004008081, 0.004008179, 0.004007499, 0.004002196, 0.003986363, 0.003955534, 0.003810094, 0.003655893, 0.003498955, 0.003396721, 0.003337064, 0.003270567, 0.003201025, 0.003174469", \
                        "0.004007266, 0.004007345, 0.004007421, 0.004007566, 0.004007918, 0.004008076, 0.004008222, 0.00400853, 0.00400837, 0.004006528, 0.004000443, 0.003946726, 0.003837019, 0.003615738, 0.003481004, 0.003405517, 0.003320058, 0.003229049, 0.003193761", \
                        "0.004007228, 0.004007298, 0.004007368, 0.0040075, 0.004007829, 0.004007979, 0.00400812, 0.004008461, 0.004008726, 0.004008846, 0.004007977, 0.003992477, 0.003940957, 0.003751389, 0.003562188, 0.003470924, 0.003368116, 0.003256875, 0.003213129", \
                        "0.004007217, 0.004007282, 0.004007345, 0.004007466, 0.004007768, 0.004007908, 0.004008041, 0.004008367, 0.004008655, 0.004009011, 0.004009059, 0.004005262, 0.003984868, 0.003863813, 0.003651669, 0.003534114, 0.003414796, 0.003284335, 0.003232467", \
                        "0.00400717, 0.004007229, 0.004007287, 0.004007398, 0.004007676, 0.004007807, 0.004007931, 0.004008239, 0.004008516, 0.004008765, 0.004009083, 0.004008485, 0.004001195, 0.003933969, 0.003749947, 0.003598988, 0.003460056, 0.003311353, 0.003251612" \
                    );
                }
                receiver_capacitance2_rise ("del_15x19_inv_1") {
                    values ( \
                        "0.004023488, 0.003914474, 0.003832125, 0.003710302, 0.003523142, 0.003467399, 0.00342508, 0.003350314, 0.003305499, 0.003275856, 0.003255283, 0.003220784, 0.003201529, 0.003180802, 0.003167265, 0.003159858, 0.003151975, 0.003144072, 0.003141106", \
                        "0.004336298, 0.004281171, 0.004212698, 0.004048549, 0.003717756, 0.003635668, 0.003574022, 0.003463999, 0.00339687, 0.003351838, 0.003319624, 0.003267004, 0.003236806, 0.00320392, 0.003182207, 0.003170241, 0.003157436, 0.0031447, 0.003139658", \
                        "0.004316968, 0.00430427, 0.004287459, 0.004237283, 0.003983936, 0.003838663, 0.003729378, 0.003574988, 0.003487363, 0.003428238, 0.003385622, 0.003314476, 0.003273952, 0.003230013, 0.003200306, 0.003183853, 0.003166176, 0.003148285, 0.003141527", \
                        "0.004208515, 0.004211709, 0.004213167, 0.004212521, 0.004191262, 0.004163931, 0.004119734, 0.003925585, 0.003720162, 0.003603186, 0.003534983, 0.003425014, 0.003361641, 0.003291267, 0.003244597, 0.003218046, 0.003189338, 0.003160083, 0.003148981", \
                        "0.004130598, 0.004139786, 0.004146729, 0.004156002, 0.004164723, 0.004163988, 0.004159722, 0.004118824, 0.004016068, 0.003866673, 0.003722313, 0.003533739, 0.003447949, 0.003352946, 0.003288509, 0.003253042, 0.003213566, 0.003173113, 0.003157702", \
                        "0.004033668, 0.004045824, 0.004055864, 0.004071921, 0.004100034, 0.004108499, 0.004115088, 0.004124851, 0.004126323, 0.004116416, 0.004087665, 0.003901225, 0.00367646, 0.003492136, 0.003389851, 0.00333213, 0.003269709, 0.003204118, 0.003178936", \
                        "0.003971789, 0.003989532, 0.004003296, 0.004023444, 0.00405511, 0.004065689, 0.004074355, 0.004091279, 0.004101855, 0.004108516, 0.004111294, 0.004084087, 0.003975514, 0.00365894, 0.003488905, 0.00341026, 0.003324211, 0.003235122, 0.003200419", \
                        "0.003853366, 0.003883082, 0.003906476, 0.003940944, 0.00399273, 0.004008083, 0.004019863, 0.00404152, 0.004055813, 0.004066497, 0.004074876, 0.004090157, 0.004095891, 0.004047451, 0.003812787, 0.003597629, 0.003446949, 0.003304437, 0.003249596", \
                        "0.003756088, 0.003793928, 0.003824371, 0.00387018, 0.003940849, 0.003962085, 0.00397836, 0.004007761, 0.004026192, 0.004039107, 0.004048897, 0.004067115, 0.004079208, 0.004089898, 0.004043286, 0.00388862, 0.003576276, 0.003372634, 0.00329685", \
                        "0.003588568, 0.003634534, 0.003673477, 0.00373525, 0.003837532, 0.003869754, 0.003894867, 0.00394095, 0.003970011, 0.003990075, 0.004004819, 0.004030379, 0.00404607, 0.004065727, 0.004080925, 0.00408265, 0.003986812, 0.003528179, 0.00340476", \
                        "0.003471524, 0.003520747, 0.003561845, 0.003629826, 0.003750531, 0.003790517, 0.003822269, 0.003881775, 0.003920032, 0.003946726, 0.003966438, 0.004000496, 0.004020867, 0.004044888, 0.004063358, 0.004075237, 0.004078786, 0.003765186, 0.003511451", \
                        "0.003389727, 0.003417752, 0.003460236, 0.003534908, 0.003665989, 0.003711761, 0.003748917, 0.003820363, 0.003867428, 0.003900732, 0.003925551, 0.003968782, 0.003994683, 0.004024666, 0.004046486, 0.004060201, 0.004077073, 0.003994702, 0.003680319", \
                        "0.003373504, 0.003378924, 0.00339211, 0.003452665, 0.003595056, 0.003644153, 0.003684831, 0.003765035, 0.003819217, 0.003858134, 0.00388742, 0.003938953, 0.003970077, 0.004006103, 0.004031805, 0.004047347, 0.004066618, 0.004066732, 0.003887267", \
                        "0.003370814, 0.003371769, 0.003374417, 0.003394239, 0.003534878, 0.003585808, 0.003628615, 0.003715029, 0.003774852, 0.003818493, 0.003851663, 0.003910665, 0.003946644, 0.003988492, 0.004018222, 0.004035849, 0.004057005, 0.004079183, 0.004008581", \
                        "0.003369984, 0.003370222, 0.003370784, 0.003375645, 0.003479534, 0.003534852, 0.003579003, 0.00366965, 0.003733854, 0.003781412, 0.003817944, 0.003883642, 0.003924112, 0.003971496, 0.004005218, 0.004025049, 0.004048284, 0.004076763, 0.004059062" \
                    );
                }
                related_pin : "A";
                rise_transition ("del_15x19_inv_1") {
                    values ( \
                        "0.0143033, 0.01651068, 0.01869918, 0.02307987, 0.03478214, 0.04063266, 0.04648259, 0.06209821, 0.07771687, 0.09333305, 0.108949, 0.1506484, 0.1923463, 0.2757426, 0.3870896, 0.4984364, 0.7211289, 1.315789, 1.910453", \
                        "0.01430348, 0.01649762, 0.01868976, 0.02308163, 0.03480922, 0.04065043, 0.04650469, 0.0621209, 0.0777351, 0.09335129, 0.1089681, 0.1506663, 0.1923635, 0.2757594, 0.3871071, 0.4984534, 0.721146, 1.315806, 1.91047", \
                        "0.01430103, 0.01649482, 0.01869285, 0.02308098, 0.03479609, 0.04068126, 0.04652876, 0.06214068, 0.07775675, 0.09337105, 0.1089881, 0.1506865, 0.1923825, 0.2757786, 0.3871237, 0.4984714, 0.7211633, 1.315823, 1.910486", \
                        "0.01592325, 0.01772456, 0.01959822, 0.02349821, 0.03479216, 0.04064866, 0.0465088, 0.06218972, 0.07781793, 0.09341789, 0.1090307, 0.1507228, 0.1924271, 0.2758195, 0.3871655, 0.4985119, 0.7212029, 1.315863, 1.910526", \
                        "0.01880493, 0.02034027, 0.02197009, 0.02543891, 0.03562656, 0.04103707, 0.04658559, 0.06214943, 0.07778552, 0.0934866, 0.1090652, 0.1507666, 0.1924616, 0.2758565, 0.3872011, 0.49855, 0.7212445, 1.315902, 1.910565", \
                        "0.02530122, 0.02729907, 0.02916908, 0.03216179, 0.04051347, 0.04518509, 0.05005269, 0.06382743, 0.07850167, 0.09356381, 0.1091507, 0.1508674, 0.1925574, 0.2759556, 0.3873128, 0.498657, 0.7213383, 1.315993, 1.910654", \
                        "0.03048237, 0.03278132, 0.03491558, 0.03883209, 0.04740962, 0.05143129, 0.05572247, 0.06812112, 0.08169211, 0.09574805, 0.1100778, 0.1508607, 0.1925748, 0.2760363, 0.387406, 0.498761, 0.7214472, 1.31609, 1.910744", \
                        "0.04084498, 0.04382891, 0.04656898, 0.05154471, 0.06270466, 0.06757246, 0.07210956, 0.08284799, 0.09412641, 0.1061904, 0.1189911, 0.1554514, 0.1942617, 0.2760566, 0.3874601, 0.4989137, 0.7216992, 1.316325, 1.910951", \
                        "0.04948429, 0.05310309, 0.05643843, 0.06242685, 0.0756919, 0.08136824, 0.08666302, 0.09931644, 0.1105947, 0.1211214, 0.1324761, 0.1654279, 0.2012318, 0.2782613, 0.3875319, 0.4989518, 0.7217542, 1.316555, 1.911204", \
                        "0.06557935, 0.070403, 0.07488598, 0.08297577, 0.1007515, 0.1082999, 0.1152191, 0.1314845, 0.1457663, 0.15853, 0.1704236, 0.1990272, 0.2293076, 0.2967743, 0.3958004, 0.5010938, 0.72185, 1.316802, 1.911788", \
                        "0.07890337, 0.08462328, 0.08992738, 0.09967798, 0.1213357, 0.1305463, 0.1389951, 0.1587153, 0.1756609, 0.190913, 0.2047843, 0.2375025, 0.2661495, 0.3261592, 0.4164214, 0.5144379, 0.7241984, 1.316897, 1.911974", \
                        "0.09269916, 0.09912322, 0.1051621, 0.1163429, 0.1416911, 0.152558, 0.1624962, 0.185903, 0.2059659, 0.2239119, 0.2399966, 0.2773992, 0.3101711, 0.3677274, 0.4495533, 0.5400809, 0.7374356, 1.317033, 1.911991", \
                        "0.1055517, 0.1125295, 0.1191104, 0.131401, 0.1596609, 0.1719732, 0.1832528, 0.2099818, 0.2328224, 0.2532828, 0.2716294, 0.313872, 0.3501181, 0.4127728, 0.4891616, 0.5732463, 0.7594503, 1.318426, 1.912074", \
                        "0.1178905, 0.1252801, 0.1323096, 0.145459, 0.1761712, 0.1895939, 0.202128, 0.2317002, 0.2571944, 0.2800453, 0.3003698, 0.3473522, 0.3872489, 0.4553554, 0.5327871, 0.6115092, 0.7876502, 1.326096, 1.912157", \
                        "0.1298553, 0.1375765, 0.1449865, 0.1588814, 0.1915831, 0.2060485, 0.2195247, 0.2516721, 0.2795873, 0.3043358, 0.326796, 0.3784497, 0.4218807, 0.4954161, 0.5781139, 0.653736, 0.8206703, 1.340211, 1.912976" \
                    );
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
