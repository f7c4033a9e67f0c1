/*
 * sky130_tt.lib: NLDM Liberty of 2 sky130_fd_sc_hd cell(s) at sky130A corner tt (1.80 V, 25 C),
 * from stray-ledger's own ngspice runs. Generated file: made by characterise (tcl/stray_ledger/characterise.tcl); do not edit.
 * Made by: bin/stray-ledger liberty/characterise_tt.tcl at commit 2a16593 (CI's sample: these cells of liberty/sky130_tt.lib, from the same run)
 * Cells: the kit's layout extracted with its capacitance (signoff extract), with the models of
 * libs.tech/combined. Delay from the input's 50% to the output's 50%; transition 20-80%;
 * the input a straight ramp. A delay is the slowest side state's that its when allows.
 * rise_power and fall_power: the supply's energy over the output edge, less the static current's,
 * less C vdd^2 of the load where the supply charges it (pJ). Leakage at gmin 1e-15 S (nW).
 * Grids: liberty/grid.tcl. Cells: sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand3_1.
 */
library ("stray_ledger_sky130_fd_sc_hd__tt_025C_1v80") {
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
    default_max_transition : 1.5;
    default_cell_leakage_power : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("del_inv_4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
        index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
    }
    power_lut_template ("pwr_inv_4") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
        index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
    }
    lu_table_template ("del_nand3_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
        index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
    }
    power_lut_template ("pwr_nand3_1") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
        index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.00583473;
        leakage_power () {
            when : "!A";
            value : 0.000829472;
        }
        leakage_power () {
            when : "A";
            value : 0.01084;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00960094;
            rise_capacitance : 0.00960072;
            fall_capacitance : 0.00960117;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.562919;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0186578, 0.0199603, 0.0227402, 0.0285847, 0.040741, 0.0662208, 0.120691, 0.238748, 0.495973, 1.05724", \
                            "0.0217728, 0.0230166, 0.0256985, 0.0314305, 0.0435619, 0.0691759, 0.123845, 0.242055, 0.499369, 1.06068", \
                            "0.0277105, 0.0288892, 0.0314567, 0.037021, 0.048995, 0.0746075, 0.129446, 0.247854, 0.505302, 1.06669", \
                            "0.0367329, 0.0383645, 0.0416051, 0.0474092, 0.0591342, 0.0845676, 0.139447, 0.258045, 0.515677, 1.07718", \
                            "0.0488518, 0.0510738, 0.055467, 0.0635868, 0.0775139, 0.102624, 0.157329, 0.276005, 0.533831, 1.0955", \
                            "0.0656033, 0.0686684, 0.0747202, 0.0858578, 0.104771, 0.134889, 0.189206, 0.307729, 0.565652, 1.1275", \
                            "0.0889135, 0.0931033, 0.101405, 0.116736, 0.142738, 0.18368, 0.245679, 0.36374, 0.621525, 1.18346", \
                            "0.12243, 0.127992, 0.139101, 0.159857, 0.195467, 0.251691, 0.335712, 0.46244, 0.719664, 1.28143", \
                            "0.172761, 0.17993, 0.194353, 0.221658, 0.269438, 0.346242, 0.461432, 0.62859, 0.892015, 1.45308", \
                            "0.251185, 0.260243, 0.278564, 0.313597, 0.375985, 0.478843, 0.636269, 0.864931, 1.19252, 1.75387");
                }
                cell_fall ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0110495, 0.011615, 0.0128138, 0.015314, 0.0205073, 0.0314828, 0.0551367, 0.106583, 0.218794, 0.463699", \
                            "0.0135222, 0.0141867, 0.0154222, 0.0179302, 0.0231718, 0.034212, 0.0579158, 0.109392, 0.221616, 0.466529", \
                            "0.0162964, 0.017199, 0.0189903, 0.0223082, 0.0279407, 0.0390254, 0.0627832, 0.114298, 0.226542, 0.471464", \
                            "0.0193194, 0.0205437, 0.0229762, 0.0274913, 0.0352163, 0.0475568, 0.0713344, 0.122881, 0.23515, 0.480088", \
                            "0.0221652, 0.023831, 0.0271385, 0.0332772, 0.0437885, 0.0605322, 0.0864088, 0.137925, 0.250197, 0.495141", \
                            "0.0238219, 0.0260987, 0.0306146, 0.0389849, 0.053299, 0.0760625, 0.110574, 0.164372, 0.276538, 0.521448", \
                            "0.0222559, 0.0253683, 0.0315405, 0.0429763, 0.0625134, 0.0935203, 0.140328, 0.20939, 0.322758, 0.567451", \
                            "0.0136503, 0.0178871, 0.0262935, 0.0418818, 0.0685429, 0.110853, 0.174546, 0.267904, 0.404015, 0.648091", \
                            "-0.00889627, -0.00318592, 0.00816538, 0.0292741, 0.0654996, 0.123171, 0.210025, 0.336833, 0.520166, 0.789789", \
                            "-0.0576318, -0.0500527, -0.0349328, -0.0066592, 0.0421766, 0.120407, 0.238752, 0.411522, 0.659968, 1.01747");
                }
                rise_transition ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0121703, 0.0137232, 0.0171132, 0.0245117, 0.0406561, 0.0758869, 0.152781, 0.320635, 0.68705, 1.48693", \
                            "0.0121705, 0.0137233, 0.0171132, 0.0245118, 0.0406561, 0.0758868, 0.152782, 0.320633, 0.68705, 1.48693", \
                            "0.0132507, 0.0145209, 0.0174479, 0.024512, 0.040656, 0.0758869, 0.152782, 0.320635, 0.68705, 1.48693", \
                            "0.0181554, 0.0190378, 0.0212566, 0.0269051, 0.0411309, 0.0758869, 0.152782, 0.320635, 0.687051, 1.48693", \
                            "0.025025, 0.026524, 0.0295372, 0.0349343, 0.0463582, 0.0770212, 0.152782, 0.320635, 0.687051, 1.48693", \
                            "0.0350764, 0.0370326, 0.0408996, 0.048102, 0.060869, 0.0858942, 0.154072, 0.320634, 0.68705, 1.48693", \
                            "0.0494016, 0.0521255, 0.0574528, 0.0671412, 0.083565, 0.110654, 0.167415, 0.321249, 0.68705, 1.48693", \
                            "0.0690333, 0.072837, 0.0803217, 0.0939415, 0.116523, 0.151768, 0.207424, 0.338851, 0.687049, 1.48693", \
                            "0.096572, 0.101622, 0.111733, 0.130583, 0.162377, 0.211073, 0.283235, 0.400534, 0.705544, 1.48693", \
                            "0.13758, 0.143915, 0.156816, 0.181562, 0.225023, 0.293541, 0.392764, 0.53686, 0.795454, 1.49987");
                }
                fall_transition ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.00483627, 0.00545859, 0.0068192, 0.00979347, 0.0162908, 0.0304771, 0.0614476, 0.129054, 0.276643, 0.598817", \
                            "0.00587254, 0.00633052, 0.0074094, 0.010002, 0.0162906, 0.0304771, 0.0614479, 0.129057, 0.276643, 0.598825", \
                            "0.00833104, 0.00892409, 0.010118, 0.0122434, 0.017406, 0.0305203, 0.0614474, 0.129056, 0.276648, 0.598819", \
                            "0.0118191, 0.012585, 0.0141124, 0.0169961, 0.0220876, 0.0329604, 0.061539, 0.129056, 0.276648, 0.598832", \
                            "0.0171027, 0.0181239, 0.0201426, 0.0238934, 0.0304438, 0.0413672, 0.0654412, 0.129054, 0.276645, 0.598821", \
                            "0.024932, 0.0263257, 0.0290623, 0.0340814, 0.0426694, 0.0566888, 0.0793321, 0.1341, 0.276634, 0.598826", \
                            "0.0365286, 0.0384381, 0.0421792, 0.0489998, 0.060518, 0.0789146, 0.107683, 0.155572, 0.281402, 0.598822", \
                            "0.0539102, 0.0565085, 0.0616021, 0.0708984, 0.0865241, 0.111151, 0.148817, 0.206529, 0.312348, 0.601316", \
                            "0.0803346, 0.0838333, 0.0907223, 0.103346, 0.124613, 0.157965, 0.208222, 0.283479, 0.398157, 0.641684", \
                            "0.121188, 0.125812, 0.135008, 0.152037, 0.180945, 0.226345, 0.29425, 0.394239, 0.542964, 0.773596");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0240746, 0.0242728, 0.0246457, 0.0252497, 0.0260061, 0.0266879, 0.0271454, 0.0273974, 0.0275225, 0.0275861", \
                            "0.0236234, 0.0237701, 0.0240584, 0.0245709, 0.0253277, 0.0261612, 0.0268214, 0.0272264, 0.0274379, 0.0275321", \
                            "0.0233174, 0.0234182, 0.0236219, 0.0240048, 0.0246435, 0.0255055, 0.026348, 0.026951, 0.0272957, 0.0274601", \
                            "0.0231559, 0.0232193, 0.023351, 0.0236108, 0.0240796, 0.0248201, 0.025736, 0.026537, 0.0270652, 0.0273521", \
                            "0.0231691, 0.0232007, 0.0232702, 0.0234189, 0.0237171, 0.0242513, 0.0250646, 0.0259772, 0.0267088, 0.0271541", \
                            "0.0234196, 0.0234236, 0.0234376, 0.0234839, 0.0236154, 0.0239204, 0.0244958, 0.0253436, 0.0262102, 0.0268481", \
                            "0.0240631, 0.0240376, 0.0239941, 0.0239355, 0.0238931, 0.0239458, 0.0242132, 0.0247964, 0.0256342, 0.0264161", \
                            "0.0254581, 0.0253892, 0.0252649, 0.0250704, 0.024816, 0.0245623, 0.0244382, 0.024602, 0.0251482, 0.0259121", \
                            "0.0282971, 0.0281565, 0.0279001, 0.0274897, 0.0269256, 0.0262548, 0.025592, 0.0251384, 0.025105, 0.0255341", \
                            "0.0338454, 0.0335941, 0.0331262, 0.0323578, 0.0312817, 0.0299702, 0.0285224, 0.0271346, 0.0261256, 0.0257501");
                }
                fall_power ("pwr_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("-0.00556989, -0.00539408, -0.00508312, -0.00463884, -0.00418327, -0.00385736, -0.00367574, -0.00358587, -0.00354355, -0.003523", \
                            "-0.00624872, -0.00607016, -0.00573733, -0.00521463, -0.0046026, -0.00410478, -0.00380284, -0.003647, -0.00357203, -0.00353649", \
                            "-0.00690182, -0.00674453, -0.0064351, -0.00589973, -0.00517476, -0.004483, -0.00401069, -0.00375025, -0.00362103, -0.00355942", \
                            "-0.0074114, -0.00729393, -0.00705146, -0.00658963, -0.00585823, -0.00501317, -0.00433386, -0.00391999, -0.00370363, -0.00359839", \
                            "-0.00768392, -0.00761122, -0.00745451, -0.00712935, -0.00652718, -0.00566069, -0.00479708, -0.00418575, -0.00383923, -0.00366373", \
                            "-0.00765102, -0.0076213, -0.00754992, -0.00737831, -0.00699655, -0.00629435, -0.00537623, -0.00457043, -0.00405008, -0.00376889", \
                            "-0.00715401, -0.00717104, -0.0071905, -0.00718271, -0.0070608, -0.00667622, -0.00593681, -0.00505129, -0.00435078, -0.00392813", \
                            "-0.00582634, -0.00590322, -0.00603851, -0.00623509, -0.00643202, -0.00647638, -0.00617181, -0.00547932, -0.00470424, -0.00413987", \
                            "-0.00295288, -0.00311031, -0.00340491, -0.00388652, -0.00453086, -0.0051773, -0.00556438, -0.00546125, -0.00492665, -0.00433728", \
                            "0.00273226, 0.00247133, 0.0019682, 0.00109809, -0.00019272, -0.00175271, -0.00322463, -0.00421278, -0.0044945, -0.00426256");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.0048;
        cell_leakage_power : 0.0010944;
        leakage_power () {
            when : "!A&!B&!C";
            value : 1.35782e-05;
        }
        leakage_power () {
            when : "!A&!B&C";
            value : 2.11549e-05;
        }
        leakage_power () {
            when : "!A&B&!C";
            value : 2.2023e-05;
        }
        leakage_power () {
            when : "!A&B&C";
            value : 0.000208135;
        }
        leakage_power () {
            when : "A&!B&!C";
            value : 2.70565e-05;
        }
        leakage_power () {
            when : "A&!B&C";
            value : 0.000165746;
        }
        leakage_power () {
            when : "A&B&!C";
            value : 0.000166345;
        }
        leakage_power () {
            when : "A&B&C";
            value : 0.00813116;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0024942;
            rise_capacitance : 0.00249424;
            fall_capacitance : 0.00249416;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00257002;
            rise_capacitance : 0.0025806;
            fall_capacitance : 0.00255945;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : input;
            capacitance : 0.00244989;
            rise_capacitance : 0.00246187;
            fall_capacitance : 0.00243792;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A | !B | !C";
            max_capacitance : 0.13757;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "B&C";
                cell_rise ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0360106, 0.0394582, 0.0457696, 0.0573024, 0.0784537, 0.117502, 0.189999, 0.325034, 0.576914, 1.04698", \
                            "0.0388964, 0.0423774, 0.0487569, 0.0604039, 0.0816974, 0.120883, 0.193489, 0.3286, 0.58053, 1.05062", \
                            "0.0442622, 0.0477378, 0.0541386, 0.0658634, 0.0873006, 0.126658, 0.199416, 0.334636, 0.586636, 1.05677", \
                            "0.0542132, 0.0576339, 0.0639767, 0.0756856, 0.0971996, 0.136723, 0.209677, 0.345059, 0.597163, 1.06737", \
                            "0.0717565, 0.0755651, 0.0819137, 0.0934653, 0.114899, 0.154485, 0.227618, 0.363204, 0.615472, 1.08576", \
                            "0.0965722, 0.1017, 0.110408, 0.124545, 0.146603, 0.186024, 0.259189, 0.394944, 0.647409, 1.11786", \
                            "0.131064, 0.138087, 0.149983, 0.169188, 0.198663, 0.242035, 0.314922, 0.450654, 0.703262, 1.1739", \
                            "0.178905, 0.18854, 0.20488, 0.231254, 0.271565, 0.330298, 0.41333, 0.548641, 0.801102, 1.27183", \
                            "0.246151, 0.25917, 0.281364, 0.317417, 0.372766, 0.453288, 0.565964, 0.721, 0.972815, 1.44317", \
                            "0.343374, 0.360562, 0.390055, 0.438433, 0.51359, 0.623959, 0.778543, 0.989026, 1.27418, 1.74347");
                }
                cell_fall ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.035959, 0.0393719, 0.0456809, 0.0573331, 0.0788954, 0.118931, 0.193472, 0.332479, 0.591867, 1.076", \
                            "0.0378785, 0.0413336, 0.0477078, 0.0594475, 0.0811053, 0.121223, 0.195826, 0.334869, 0.59428, 1.07842", \
                            "0.0415273, 0.0450142, 0.0514485, 0.0632834, 0.08506, 0.125296, 0.199991, 0.339098, 0.598545, 1.08271", \
                            "0.0484958, 0.0519347, 0.0583627, 0.0702508, 0.0921342, 0.132504, 0.207325, 0.346524, 0.606031, 1.09023", \
                            "0.0595711, 0.0637448, 0.0709578, 0.0829653, 0.104824, 0.145274, 0.220219, 0.359532, 0.619124, 1.10337", \
                            "0.0721472, 0.0776382, 0.0870912, 0.102728, 0.127535, 0.168006, 0.242955, 0.382345, 0.642025, 1.12634", \
                            "0.0850221, 0.0923124, 0.104838, 0.125479, 0.15798, 0.207196, 0.28322, 0.422459, 0.682122, 1.16647", \
                            "0.0953296, 0.105028, 0.121691, 0.149118, 0.192158, 0.256839, 0.351246, 0.493312, 0.75254, 1.23672", \
                            "0.0976189, 0.11043, 0.132481, 0.168862, 0.226024, 0.311759, 0.435949, 0.612738, 0.876703, 1.35998", \
                            "0.0820071, 0.0987426, 0.127611, 0.175426, 0.250928, 0.364624, 0.529234, 0.761749, 1.08779, 1.57705");
                }
                rise_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0332477, 0.037792, 0.0462764, 0.0621126, 0.0916765, 0.146861, 0.24987, 0.442145, 0.801058, 1.47101", \
                            "0.0332479, 0.0377929, 0.0462764, 0.062112, 0.0916757, 0.146862, 0.249862, 0.442135, 0.801051, 1.47101", \
                            "0.0332483, 0.0377916, 0.0462753, 0.0621124, 0.0916756, 0.146859, 0.249871, 0.442142, 0.801045, 1.47101", \
                            "0.0341355, 0.0382714, 0.0462874, 0.0621137, 0.0916765, 0.146859, 0.249868, 0.442145, 0.801059, 1.47102", \
                            "0.0404232, 0.0437738, 0.0504947, 0.0641377, 0.0918452, 0.14686, 0.249871, 0.442143, 0.801052, 1.47097", \
                            "0.055182, 0.058549, 0.0640956, 0.0749134, 0.0984056, 0.148231, 0.249865, 0.442146, 0.801055, 1.47099", \
                            "0.0767641, 0.0810524, 0.0884249, 0.100688, 0.120504, 0.162078, 0.253274, 0.442148, 0.801035, 1.47102", \
                            "0.107883, 0.113731, 0.123626, 0.139659, 0.164712, 0.203212, 0.278992, 0.448398, 0.801059, 1.47101", \
                            "0.151206, 0.159428, 0.173299, 0.195503, 0.229224, 0.278813, 0.352061, 0.493204, 0.810816, 1.47099", \
                            "0.211436, 0.222756, 0.242042, 0.273205, 0.320441, 0.388155, 0.48318, 0.619892, 0.886047, 1.48454");
                }
                fall_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0354936, 0.0399399, 0.0482268, 0.0636628, 0.0924361, 0.146109, 0.246257, 0.433162, 0.782049, 1.4332", \
                            "0.0354578, 0.0399162, 0.0482145, 0.0636596, 0.0924376, 0.146109, 0.246251, 0.43315, 0.782021, 1.43327", \
                            "0.035238, 0.039768, 0.0481424, 0.0636413, 0.0924356, 0.146108, 0.246254, 0.433169, 0.782017, 1.43327", \
                            "0.0367126, 0.0407381, 0.0484708, 0.063447, 0.092404, 0.146108, 0.246256, 0.433159, 0.78203, 1.43326", \
                            "0.0440484, 0.0474408, 0.0540367, 0.0671031, 0.0933945, 0.146046, 0.246256, 0.433155, 0.782048, 1.43325", \
                            "0.0558962, 0.0601959, 0.0678133, 0.0805515, 0.103068, 0.149921, 0.246197, 0.433157, 0.782046, 1.43327", \
                            "0.0746435, 0.0797049, 0.0885347, 0.103514, 0.128451, 0.169804, 0.25499, 0.433239, 0.782034, 1.43327", \
                            "0.102622, 0.109075, 0.120144, 0.13847, 0.16796, 0.214953, 0.291843, 0.449422, 0.782129, 1.43323", \
                            "0.142593, 0.151142, 0.165721, 0.189537, 0.226836, 0.283877, 0.371655, 0.514343, 0.809127, 1.43328", \
                            "0.199825, 0.211126, 0.230456, 0.262065, 0.311239, 0.384611, 0.492569, 0.655077, 0.920196, 1.4754");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C";
                rise_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00894263, 0.00899955, 0.00907759, 0.00916766, 0.00925345, 0.00932194, 0.00936804, 0.00939588, 0.00940966, 0.00941573", \
                            "0.00878744, 0.00885405, 0.00895112, 0.00907154, 0.00919405, 0.00929674, 0.00937002, 0.00941586, 0.00944206, 0.00945173", \
                            "0.00859586, 0.00866392, 0.00876966, 0.00891332, 0.00907453, 0.0092215, 0.0093324, 0.00940578, 0.00944926, 0.00947153", \
                            "0.00840006, 0.00845933, 0.00855748, 0.0087047, 0.00889183, 0.00908434, 0.00924582, 0.00935844, 0.00942946, 0.00946793", \
                            "0.00824544, 0.00828768, 0.00836223, 0.00848636, 0.00866845, 0.00888778, 0.00909984, 0.00926592, 0.00937726, 0.00944092", \
                            "0.00817281, 0.00819581, 0.00823931, 0.00832004, 0.00845875, 0.00866242, 0.00890094, 0.00911778, 0.00928186, 0.00938692", \
                            "0.00821366, 0.00821944, 0.00823326, 0.00826603, 0.00833815, 0.00847539, 0.00868476, 0.0089241, 0.00913786, 0.00929512", \
                            "0.00842401, 0.00841242, 0.00839688, 0.00838213, 0.00838189, 0.00842337, 0.00853896, 0.00873438, 0.00895786, 0.00916012", \
                            "0.00892968, 0.0088962, 0.00884505, 0.00877453, 0.0086922, 0.00861993, 0.00859494, 0.00865877, 0.00881385, 0.00899992", \
                            "0.00998564, 0.00991955, 0.00981568, 0.00966642, 0.00947358, 0.0092537, 0.00904259, 0.00889313, 0.00885705, 0.00893151");
                }
                fall_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00206862, 0.00209158, 0.00212274, 0.00215875, 0.00219246, 0.00221855, 0.00223611, 0.00224777, 0.00225474, 0.00225701", \
                            "0.00195115, 0.00198382, 0.00203018, 0.00208603, 0.00214102, 0.00218544, 0.00221634, 0.00223611, 0.00224782, 0.00225341", \
                            "0.00179496, 0.00183652, 0.00189817, 0.00197717, 0.00206025, 0.00213162, 0.00218351, 0.00221692, 0.00223683, 0.00224753", \
                            "0.00161489, 0.00166001, 0.00173086, 0.00182878, 0.00194186, 0.00204794, 0.00213007, 0.00218513, 0.00221866, 0.00223753", \
                            "0.0014459, 0.00148591, 0.00155279, 0.00165455, 0.00178684, 0.00192701, 0.00204723, 0.00213369, 0.0021886, 0.00222072", \
                            "0.00133294, 0.00136066, 0.0014101, 0.00149331, 0.00161835, 0.00177461, 0.00193017, 0.00205526, 0.00214079, 0.00219323", \
                            "0.00131688, 0.00132928, 0.00135398, 0.00140199, 0.00148882, 0.00162336, 0.00178927, 0.00194768, 0.00206968, 0.00215039", \
                            "0.00145834, 0.00145264, 0.00144762, 0.00145024, 0.00147575, 0.00154528, 0.00167029, 0.00182909, 0.00197831, 0.00209029", \
                            "0.001886, 0.00185504, 0.00180905, 0.00175023, 0.00169107, 0.00165627, 0.00167649, 0.00176585, 0.00189784, 0.0020243", \
                            "0.00286668, 0.00279619, 0.00268637, 0.00253225, 0.00234387, 0.00214971, 0.00199179, 0.00191274, 0.00192872, 0.00200609");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A&C";
                cell_rise ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0468646, 0.0502164, 0.0564088, 0.0678282, 0.0889057, 0.127934, 0.200455, 0.335538, 0.587466, 1.05756", \
                            "0.049787, 0.0531767, 0.0594297, 0.0709334, 0.0921081, 0.131228, 0.203819, 0.33895, 0.590904, 1.06101", \
                            "0.0551235, 0.0585445, 0.064852, 0.0764452, 0.0977399, 0.136991, 0.209695, 0.344905, 0.596914, 1.06706", \
                            "0.0649436, 0.0683653, 0.0746885, 0.0863319, 0.107729, 0.147124, 0.21998, 0.355313, 0.607403, 1.0776", \
                            "0.082892, 0.0862659, 0.0925321, 0.104128, 0.125533, 0.165013, 0.238018, 0.373505, 0.62572, 1.096", \
                            "0.111948, 0.116205, 0.123626, 0.136047, 0.15729, 0.196695, 0.26975, 0.405368, 0.657728, 1.12811", \
                            "0.152411, 0.158187, 0.168224, 0.184992, 0.211705, 0.2528, 0.325657, 0.461247, 0.713715, 1.18422", \
                            "0.208586, 0.216493, 0.230243, 0.25317, 0.289528, 0.344374, 0.424192, 0.55943, 0.811727, 1.28229", \
                            "0.286871, 0.297636, 0.316411, 0.347809, 0.397688, 0.472706, 0.580572, 0.731948, 0.983642, 1.45382", \
                            "0.398069, 0.412457, 0.437649, 0.480088, 0.548055, 0.650907, 0.79871, 1.00377, 1.2852, 1.75434");
                }
                cell_fall ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0452397, 0.0486345, 0.0549185, 0.0665412, 0.0880826, 0.128098, 0.202626, 0.341625, 0.601005, 1.08513", \
                            "0.0474457, 0.0508794, 0.0572218, 0.0689214, 0.0905382, 0.130623, 0.205202, 0.344232, 0.603634, 1.08778", \
                            "0.0511279, 0.0545986, 0.0610018, 0.0727904, 0.0945129, 0.1347, 0.209359, 0.34844, 0.607875, 1.09203", \
                            "0.0574394, 0.0609365, 0.0673872, 0.0792596, 0.101103, 0.141424, 0.216202, 0.355371, 0.614858, 1.09904", \
                            "0.0673726, 0.0713418, 0.0784321, 0.0905336, 0.112518, 0.153013, 0.227967, 0.367276, 0.626855, 1.11109", \
                            "0.0804767, 0.08524, 0.0935881, 0.107906, 0.132175, 0.173201, 0.248429, 0.38797, 0.647723, 1.13207", \
                            "0.0955286, 0.101836, 0.112736, 0.130878, 0.160059, 0.206816, 0.283987, 0.42397, 0.684046, 1.16861", \
                            "0.108964, 0.117553, 0.132333, 0.156713, 0.195111, 0.253421, 0.342398, 0.486421, 0.747187, 1.23223", \
                            "0.114819, 0.126576, 0.146766, 0.179963, 0.231898, 0.309524, 0.422292, 0.589031, 0.856658, 1.34279", \
                            "0.102928, 0.118854, 0.146216, 0.191222, 0.261618, 0.366481, 0.516929, 0.729146, 1.03793, 1.53441");
                }
                rise_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0412959, 0.045858, 0.0543701, 0.0702528, 0.0998881, 0.155176, 0.258322, 0.450742, 0.809811, 1.4799", \
                            "0.0412973, 0.0458586, 0.0543696, 0.0702534, 0.0998896, 0.155179, 0.258321, 0.450756, 0.809833, 1.47994", \
                            "0.0412976, 0.0458591, 0.0543709, 0.0702527, 0.0998886, 0.155175, 0.258321, 0.450755, 0.809818, 1.47991", \
                            "0.041281, 0.0458545, 0.0543708, 0.0702524, 0.099889, 0.155177, 0.258315, 0.450756, 0.809831, 1.47997", \
                            "0.0449437, 0.0488466, 0.056361, 0.0710149, 0.0998904, 0.155179, 0.258322, 0.450743, 0.809834, 1.47996", \
                            "0.0577885, 0.0608888, 0.0669999, 0.0793105, 0.104477, 0.155863, 0.258314, 0.450742, 0.809834, 1.47991", \
                            "0.0796071, 0.0837779, 0.0910154, 0.103192, 0.123819, 0.167693, 0.26084, 0.450745, 0.809823, 1.47995", \
                            "0.111579, 0.117137, 0.12667, 0.142345, 0.167182, 0.205969, 0.2845, 0.456073, 0.809833, 1.47996", \
                            "0.156699, 0.164459, 0.177669, 0.199082, 0.232114, 0.281339, 0.354691, 0.498839, 0.818714, 1.47996", \
                            "0.218735, 0.229654, 0.248267, 0.27843, 0.324489, 0.391233, 0.485798, 0.622694, 0.891943, 1.49277");
                }
                fall_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0355316, 0.0399673, 0.0482382, 0.0636659, 0.0924381, 0.146109, 0.246256, 0.433164, 0.782023, 1.43325", \
                            "0.035535, 0.0399675, 0.0482391, 0.0636663, 0.0924371, 0.146105, 0.246257, 0.433156, 0.782026, 1.43327", \
                            "0.0355553, 0.0399832, 0.0482463, 0.0636681, 0.0924382, 0.146109, 0.246256, 0.433156, 0.78202, 1.43325", \
                            "0.0362449, 0.0404257, 0.048434, 0.0637136, 0.0924416, 0.146107, 0.246255, 0.433169, 0.782035, 1.4332", \
                            "0.0406509, 0.0444377, 0.0517559, 0.0659054, 0.0932216, 0.146115, 0.246258, 0.43317, 0.782044, 1.43323", \
                            "0.0502559, 0.0542287, 0.0615219, 0.0743762, 0.0990929, 0.148804, 0.246307, 0.433154, 0.782034, 1.43327", \
                            "0.0663644, 0.0707153, 0.0785075, 0.0923044, 0.116829, 0.16127, 0.2521, 0.433427, 0.782043, 1.43327", \
                            "0.0919174, 0.0971093, 0.106268, 0.122008, 0.148639, 0.194222, 0.2761, 0.443856, 0.782416, 1.4332", \
                            "0.130492, 0.137019, 0.148422, 0.167708, 0.199311, 0.250431, 0.335316, 0.486918, 0.799813, 1.43354", \
                            "0.187635, 0.195956, 0.210556, 0.235194, 0.275001, 0.337159, 0.434002, 0.591671, 0.873886, 1.46085");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C";
                rise_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0119686, 0.01199, 0.0120215, 0.0120626, 0.0121087, 0.0121544, 0.0121963, 0.0122331, 0.0122645, 0.0122919", \
                            "0.0118276, 0.0118589, 0.0119062, 0.0119688, 0.0120397, 0.0121081, 0.0121676, 0.012216, 0.0122554, 0.0122865", \
                            "0.0116378, 0.0116776, 0.0117398, 0.0118263, 0.0119282, 0.0120303, 0.0121175, 0.012186, 0.0122374, 0.0122775", \
                            "0.0114259, 0.0114678, 0.0115366, 0.0116391, 0.0117701, 0.0119103, 0.0120368, 0.0121361, 0.0122085, 0.0122594", \
                            "0.0112405, 0.0112758, 0.011337, 0.0114359, 0.0115776, 0.0117466, 0.011915, 0.0120554, 0.0121597, 0.0122305", \
                            "0.0111321, 0.0111553, 0.0111974, 0.0112715, 0.0113921, 0.0115611, 0.0117558, 0.0119366, 0.012082, 0.0121818", \
                            "0.0111366, 0.0111472, 0.0111676, 0.0112068, 0.0112808, 0.0114065, 0.0115858, 0.0117853, 0.0119699, 0.0121077", \
                            "0.0113082, 0.0113052, 0.0113022, 0.0113035, 0.0113197, 0.01137, 0.0114783, 0.0116459, 0.0118305, 0.0120083", \
                            "0.0117676, 0.0117479, 0.0117162, 0.0116706, 0.0116156, 0.0115677, 0.0115562, 0.0116139, 0.0117411, 0.0118905", \
                            "0.0127543, 0.0127117, 0.0126405, 0.012531, 0.0123789, 0.0121953, 0.0120123, 0.0118761, 0.0118327, 0.0118767");
                }
                fall_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00212973, 0.00214846, 0.00217408, 0.00220377, 0.00223395, 0.00225568, 0.00227016, 0.00227999, 0.00228595, 0.00228732", \
                            "0.00202401, 0.00205202, 0.00209178, 0.00213942, 0.00218724, 0.00222596, 0.00225247, 0.00226955, 0.00227965, 0.00228419", \
                            "0.00188035, 0.0019177, 0.00197242, 0.00204182, 0.00211477, 0.00217759, 0.00222305, 0.00225238, 0.00226978, 0.00227895", \
                            "0.00170784, 0.00175041, 0.00181613, 0.00190547, 0.00200735, 0.00210216, 0.00217514, 0.00222387, 0.00225344, 0.00227002", \
                            "0.00153022, 0.00157089, 0.00163742, 0.00173557, 0.00185994, 0.0019892, 0.00209871, 0.00217671, 0.00222604, 0.0022547", \
                            "0.00138113, 0.00141378, 0.00146952, 0.00155853, 0.00168553, 0.00183787, 0.00198523, 0.00210193, 0.00218082, 0.00222885", \
                            "0.0012857, 0.00130859, 0.00134867, 0.00141589, 0.00152129, 0.00166805, 0.00183718, 0.00199286, 0.00211009, 0.00218667", \
                            "0.00127655, 0.00128865, 0.00131088, 0.00135094, 0.00141985, 0.00152976, 0.00168338, 0.00185675, 0.00201042, 0.00212292", \
                            "0.00145005, 0.00144481, 0.00143962, 0.00144, 0.00145634, 0.00150324, 0.00159599, 0.00173752, 0.0018993, 0.00204066", \
                            "0.00206309, 0.0020237, 0.00196419, 0.0018867, 0.00180373, 0.00173763, 0.00171223, 0.00174803, 0.00184628, 0.00197439");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A&B";
                cell_rise ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0525448, 0.0559937, 0.0623457, 0.0740037, 0.0953962, 0.134783, 0.207659, 0.343056, 0.595237, 1.06554", \
                            "0.0556387, 0.0591041, 0.0654792, 0.0771692, 0.0985971, 0.138017, 0.210918, 0.346332, 0.598529, 1.06884", \
                            "0.061245, 0.0647308, 0.0711385, 0.082875, 0.10436, 0.143837, 0.216785, 0.352234, 0.604451, 1.07477", \
                            "0.0713376, 0.0748353, 0.0812685, 0.0930483, 0.114595, 0.154144, 0.227166, 0.362669, 0.614926, 1.08527", \
                            "0.0894546, 0.0929318, 0.0993499, 0.111132, 0.132709, 0.172312, 0.245406, 0.380987, 0.633298, 1.10368", \
                            "0.120873, 0.124758, 0.131586, 0.143267, 0.164739, 0.204319, 0.277434, 0.413062, 0.66544, 1.13586", \
                            "0.165732, 0.170934, 0.180063, 0.195529, 0.220616, 0.260694, 0.333679, 0.46925, 0.721638, 1.1921", \
                            "0.228172, 0.235234, 0.247633, 0.268625, 0.302556, 0.35477, 0.432492, 0.567777, 0.81997, 1.29037", \
                            "0.315093, 0.324681, 0.34156, 0.370213, 0.416582, 0.487759, 0.591995, 0.740588, 0.992236, 1.46221", \
                            "0.437661, 0.450526, 0.473228, 0.512003, 0.57516, 0.672581, 0.815143, 1.01577, 1.29411, 1.7631");
                }
                cell_fall ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.04794, 0.0513205, 0.0575845, 0.069185, 0.0907036, 0.130706, 0.205223, 0.344213, 0.603594, 1.08772", \
                            "0.0502255, 0.0536407, 0.0599577, 0.0716258, 0.093218, 0.133283, 0.207846, 0.346866, 0.606264, 1.09039", \
                            "0.0537687, 0.0572188, 0.0635927, 0.0753456, 0.0970315, 0.137188, 0.211825, 0.350895, 0.610321, 1.09448", \
                            "0.0593953, 0.062867, 0.0692822, 0.0811097, 0.102904, 0.143182, 0.217927, 0.357075, 0.616549, 1.10073", \
                            "0.0678668, 0.0715944, 0.0783512, 0.0903149, 0.112202, 0.152611, 0.227498, 0.366759, 0.626315, 1.11055", \
                            "0.0790662, 0.0832374, 0.0907373, 0.104042, 0.127406, 0.16826, 0.243319, 0.382753, 0.642436, 1.12675", \
                            "0.0929456, 0.0980958, 0.107136, 0.122652, 0.148969, 0.19369, 0.270474, 0.410169, 0.67007, 1.15454", \
                            "0.106015, 0.112981, 0.125044, 0.145163, 0.177537, 0.229251, 0.314108, 0.457672, 0.717976, 1.20273", \
                            "0.111449, 0.121161, 0.137893, 0.165515, 0.208993, 0.274813, 0.374551, 0.533832, 0.80113, 1.2865", \
                            "0.0972336, 0.110873, 0.134295, 0.172754, 0.232768, 0.322033, 0.450745, 0.639087, 0.935449, 1.43199");
                }
                rise_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0489326, 0.0534979, 0.0620052, 0.0778709, 0.107475, 0.162746, 0.265915, 0.458428, 0.817621, 1.4879", \
                            "0.0489313, 0.0534956, 0.0620062, 0.0778698, 0.107475, 0.162744, 0.265916, 0.458424, 0.817645, 1.48791", \
                            "0.0489231, 0.0534905, 0.0620027, 0.0778703, 0.107474, 0.162746, 0.265907, 0.458433, 0.817638, 1.48795", \
                            "0.0487969, 0.0534133, 0.0619697, 0.0778612, 0.107474, 0.162745, 0.265915, 0.458438, 0.817648, 1.48792", \
                            "0.0507319, 0.0549132, 0.0628485, 0.0780407, 0.107451, 0.162743, 0.265911, 0.458425, 0.817655, 1.48795", \
                            "0.0610149, 0.0645082, 0.0712533, 0.0844667, 0.11069, 0.163073, 0.26591, 0.458427, 0.817646, 1.48793", \
                            "0.0829897, 0.0870392, 0.0941138, 0.105984, 0.127737, 0.17328, 0.267853, 0.458437, 0.817655, 1.48794", \
                            "0.115403, 0.120732, 0.129937, 0.145263, 0.169828, 0.209045, 0.28976, 0.463084, 0.817654, 1.48793", \
                            "0.161752, 0.169112, 0.181745, 0.202484, 0.234897, 0.283774, 0.357372, 0.504058, 0.825862, 1.48793", \
                            "0.225761, 0.236128, 0.25391, 0.283005, 0.327968, 0.393894, 0.488118, 0.625312, 0.897349, 1.50015");
                }
                fall_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0355364, 0.0399696, 0.048241, 0.0636666, 0.0924381, 0.146109, 0.246257, 0.433159, 0.782029, 1.43323", \
                            "0.0355363, 0.039971, 0.0482416, 0.0636657, 0.0924381, 0.146109, 0.246256, 0.433165, 0.782027, 1.43324", \
                            "0.0355477, 0.0399776, 0.0482452, 0.0636681, 0.0924381, 0.146109, 0.246248, 0.433167, 0.78205, 1.43327", \
                            "0.0358132, 0.0401613, 0.0483314, 0.0636899, 0.0924399, 0.146109, 0.246253, 0.43317, 0.782014, 1.43322", \
                            "0.0384932, 0.0425638, 0.0503028, 0.0650018, 0.0929233, 0.146112, 0.246257, 0.43316, 0.78203, 1.43327", \
                            "0.0447496, 0.0488609, 0.0564954, 0.0705002, 0.0968727, 0.148112, 0.246388, 0.433155, 0.782047, 1.43327", \
                            "0.0567319, 0.0608791, 0.0685231, 0.0825992, 0.108596, 0.15674, 0.251001, 0.43369, 0.782031, 1.43327", \
                            "0.0782447, 0.0827792, 0.0909472, 0.105513, 0.131617, 0.179305, 0.267961, 0.442374, 0.782973, 1.43322", \
                            "0.113144, 0.118545, 0.12811, 0.144662, 0.172893, 0.221646, 0.309468, 0.47335, 0.798123, 1.43453", \
                            "0.168213, 0.174813, 0.186496, 0.206564, 0.239829, 0.294188, 0.385272, 0.547715, 0.852081, 1.45949");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B";
                rise_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0141905, 0.0142068, 0.014233, 0.0142713, 0.0143218, 0.0143814, 0.0144459, 0.0145106, 0.0145705, 0.0146322", \
                            "0.0140961, 0.0141164, 0.0141483, 0.0141944, 0.0142536, 0.0143215, 0.0143919, 0.0144612, 0.0145254, 0.0145817", \
                            "0.0139804, 0.0140054, 0.0140452, 0.0141028, 0.014176, 0.0142581, 0.0143407, 0.0144185, 0.0144875, 0.0145529", \
                            "0.0138496, 0.0138778, 0.0139239, 0.0139923, 0.0140814, 0.0141822, 0.0142838, 0.0143755, 0.0144567, 0.014524", \
                            "0.0137283, 0.0137554, 0.0138012, 0.0138725, 0.0139721, 0.0140897, 0.0142118, 0.0143245, 0.0144204, 0.0144986", \
                            "0.0136565, 0.0136777, 0.0137146, 0.0137758, 0.0138686, 0.0139903, 0.0141271, 0.0142583, 0.0143748, 0.0144676", \
                            "0.0136763, 0.0136889, 0.0137116, 0.0137511, 0.0138173, 0.0139167, 0.0140457, 0.0141833, 0.0143144, 0.0144257", \
                            "0.0138502, 0.0138518, 0.0138559, 0.0138659, 0.0138891, 0.0139367, 0.0140194, 0.014133, 0.0142533, 0.0143726", \
                            "0.0143039, 0.0142909, 0.0142694, 0.0142383, 0.0141998, 0.0141654, 0.0141537, 0.014184, 0.0142525, 0.0143332", \
                            "0.015278, 0.0152447, 0.0151885, 0.0150993, 0.0149713, 0.0148111, 0.0146439, 0.0145062, 0.0144302, 0.0144117");
                }
                fall_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00202831, 0.00204493, 0.00206784, 0.0020943, 0.00212107, 0.00214107, 0.00215446, 0.00216344, 0.00216881, 0.00217014", \
                            "0.00193956, 0.00196377, 0.00199813, 0.00203967, 0.00208248, 0.00211638, 0.00213964, 0.00215464, 0.00216362, 0.00216766", \
                            "0.00180866, 0.00184144, 0.00188976, 0.00195121, 0.00201586, 0.0020719, 0.00211261, 0.00213893, 0.00215457, 0.00216287", \
                            "0.00165243, 0.00169016, 0.00174853, 0.00182806, 0.00191884, 0.00200359, 0.00206912, 0.00211301, 0.00213973, 0.00215477", \
                            "0.00149055, 0.00152692, 0.0015864, 0.00167429, 0.00178569, 0.00190169, 0.00200005, 0.00207038, 0.00211498, 0.00214089", \
                            "0.00135117, 0.00138081, 0.00143131, 0.00151186, 0.00162654, 0.00176407, 0.00189714, 0.0020025, 0.00207396, 0.00211742", \
                            "0.00125257, 0.00127419, 0.0013118, 0.00137432, 0.00147159, 0.00160627, 0.00176077, 0.00190245, 0.00200917, 0.00207887", \
                            "0.00121756, 0.0012307, 0.00125432, 0.0012954, 0.00136353, 0.001469, 0.00161344, 0.00177438, 0.00191635, 0.00201966", \
                            "0.00132036, 0.00132086, 0.00132388, 0.00133481, 0.00136246, 0.00141891, 0.00151621, 0.00165491, 0.00180923, 0.00194206", \
                            "0.0017886, 0.00176259, 0.0017233, 0.00167291, 0.00162146, 0.00158745, 0.00159021, 0.00164487, 0.00175045, 0.00187672");
                }
            }
        }
    }
}
