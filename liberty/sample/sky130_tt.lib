/*
 * sky130_tt.lib: NLDM Liberty of 2 sky130_fd_sc_hd cell(s) at sky130A corner tt (1.80 V, 25 C),
 * from stray-ledger's own ngspice runs. Generated file: made by characterise (tcl/stray_ledger/characterise.tcl); do not edit.
 * Made by: bin/stray-ledger liberty/characterise_tt.tcl at commit 0a6598d (CI's sample: these cells of liberty/sky130_tt.lib, from the same run)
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
                            "0.0217728, 0.0230166, 0.0256986, 0.0314305, 0.0435619, 0.0691761, 0.123845, 0.242055, 0.499368, 1.06068", \
                            "0.0277105, 0.0288892, 0.0314567, 0.037021, 0.0489951, 0.0746078, 0.129448, 0.247855, 0.505303, 1.06669", \
                            "0.0367329, 0.0383646, 0.0416051, 0.0474092, 0.0591342, 0.0845678, 0.139447, 0.258048, 0.515678, 1.07718", \
                            "0.0488518, 0.0510738, 0.0554671, 0.0635868, 0.0775139, 0.102624, 0.157329, 0.276007, 0.533836, 1.0955", \
                            "0.0656034, 0.0686684, 0.0747202, 0.0858578, 0.104771, 0.134889, 0.189206, 0.30773, 0.565655, 1.1275", \
                            "0.0889135, 0.0931033, 0.101405, 0.116736, 0.142738, 0.18368, 0.245679, 0.36374, 0.621525, 1.18346", \
                            "0.122429, 0.127992, 0.139101, 0.159857, 0.195467, 0.251691, 0.335712, 0.46244, 0.719664, 1.28143", \
                            "0.172761, 0.17993, 0.194353, 0.221658, 0.269438, 0.346242, 0.461432, 0.62859, 0.892015, 1.45308", \
                            "0.251185, 0.260243, 0.278564, 0.313597, 0.375985, 0.478843, 0.636269, 0.864931, 1.19252, 1.75387");
                }
                cell_fall ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0110495, 0.011615, 0.0128137, 0.015314, 0.0205072, 0.0314827, 0.0551367, 0.106584, 0.218794, 0.4637", \
                            "0.0135222, 0.0141867, 0.0154222, 0.0179302, 0.0231717, 0.0342118, 0.0579157, 0.109392, 0.221616, 0.466529", \
                            "0.0162964, 0.017199, 0.0189903, 0.0223082, 0.0279407, 0.0390256, 0.062784, 0.114297, 0.226543, 0.471467", \
                            "0.0193193, 0.0205437, 0.0229762, 0.0274913, 0.0352163, 0.0475568, 0.0713346, 0.122882, 0.235151, 0.480088", \
                            "0.0221652, 0.023831, 0.0271385, 0.0332772, 0.0437885, 0.0605322, 0.0864092, 0.137926, 0.250199, 0.495142", \
                            "0.0238219, 0.0260987, 0.0306146, 0.0389849, 0.053299, 0.0760624, 0.110574, 0.164372, 0.276537, 0.521447", \
                            "0.0222559, 0.0253683, 0.0315405, 0.0429763, 0.0625134, 0.0935203, 0.140328, 0.20939, 0.322759, 0.567451", \
                            "0.0136503, 0.0178871, 0.0262935, 0.0418818, 0.0685429, 0.110853, 0.174546, 0.267904, 0.404015, 0.648095", \
                            "-0.00889628, -0.00318593, 0.00816538, 0.0292741, 0.0654996, 0.123171, 0.210025, 0.336833, 0.520166, 0.78979", \
                            "-0.0576318, -0.0500527, -0.0349328, -0.00665921, 0.0421766, 0.120407, 0.238752, 0.411522, 0.659968, 1.01747");
                }
                rise_transition ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0121703, 0.0137232, 0.0171132, 0.0245118, 0.0406561, 0.0758869, 0.152781, 0.320635, 0.687049, 1.48693", \
                            "0.0121705, 0.0137233, 0.0171132, 0.0245118, 0.040656, 0.0758868, 0.152782, 0.320635, 0.687051, 1.48693", \
                            "0.0132507, 0.0145209, 0.0174479, 0.024512, 0.0406561, 0.0758867, 0.152782, 0.320633, 0.687052, 1.48693", \
                            "0.0181553, 0.0190378, 0.0212564, 0.0269051, 0.0411309, 0.0758866, 0.152782, 0.320634, 0.687051, 1.48693", \
                            "0.025025, 0.0265239, 0.0295371, 0.0349343, 0.0463582, 0.0770212, 0.152782, 0.320633, 0.687051, 1.48693", \
                            "0.0350764, 0.0370326, 0.0408996, 0.048102, 0.0608689, 0.0858942, 0.154073, 0.320635, 0.687052, 1.48693", \
                            "0.0494016, 0.0521254, 0.0574528, 0.0671412, 0.083565, 0.110654, 0.167414, 0.321248, 0.687049, 1.48693", \
                            "0.0690338, 0.0728371, 0.0803217, 0.0939415, 0.116523, 0.151768, 0.207424, 0.33885, 0.687049, 1.48693", \
                            "0.0965721, 0.101622, 0.111733, 0.130583, 0.162377, 0.211073, 0.283235, 0.400534, 0.705542, 1.48693", \
                            "0.13758, 0.143915, 0.156816, 0.181562, 0.225023, 0.293541, 0.392764, 0.53686, 0.795454, 1.49987");
                }
                fall_transition ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.00483623, 0.00545882, 0.00681947, 0.00979338, 0.0162909, 0.0304776, 0.0614474, 0.129052, 0.276646, 0.598831", \
                            "0.00587217, 0.00633035, 0.00740957, 0.0100021, 0.0162909, 0.030477, 0.0614462, 0.129057, 0.276645, 0.598828", \
                            "0.00833104, 0.00892409, 0.010118, 0.0122433, 0.0174062, 0.0305195, 0.0614477, 0.129053, 0.276643, 0.598825", \
                            "0.0118191, 0.012585, 0.0141124, 0.0169961, 0.0220876, 0.0329603, 0.0615389, 0.129054, 0.276647, 0.598834", \
                            "0.0171027, 0.0181239, 0.0201426, 0.0238933, 0.0304438, 0.0413681, 0.0654407, 0.129056, 0.276645, 0.59883", \
                            "0.024932, 0.0263257, 0.0290623, 0.0340814, 0.0426693, 0.0566888, 0.0793331, 0.134101, 0.276643, 0.598831", \
                            "0.0365286, 0.0384381, 0.0421791, 0.049, 0.060518, 0.0789146, 0.107683, 0.155573, 0.281401, 0.598818", \
                            "0.0539102, 0.0565081, 0.0616021, 0.0708984, 0.086524, 0.111151, 0.148817, 0.206529, 0.312354, 0.601326", \
                            "0.0803346, 0.0838333, 0.0907223, 0.103346, 0.124613, 0.157965, 0.208222, 0.283479, 0.398157, 0.641675", \
                            "0.121188, 0.125812, 0.135008, 0.152037, 0.180945, 0.226345, 0.29425, 0.394239, 0.542964, 0.773598");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0240746, 0.0242726, 0.0246457, 0.0252497, 0.0260063, 0.0266881, 0.0271454, 0.0273974, 0.0275225, 0.0275861", \
                            "0.0236234, 0.0237699, 0.0240584, 0.0245709, 0.0253277, 0.0261614, 0.0268232, 0.0272264, 0.0274379, 0.0275321", \
                            "0.0233174, 0.0234182, 0.0236219, 0.0240048, 0.0246435, 0.0255059, 0.0263516, 0.0269528, 0.0272975, 0.0274781", \
                            "0.0231561, 0.0232195, 0.0233512, 0.0236108, 0.0240796, 0.0248202, 0.025736, 0.0265406, 0.027067, 0.0273521", \
                            "0.0231691, 0.0232007, 0.0232702, 0.0234189, 0.0237171, 0.0242513, 0.0250646, 0.025979, 0.0267124, 0.0271541", \
                            "0.0234196, 0.0234236, 0.0234376, 0.0234839, 0.0236156, 0.0239206, 0.0244958, 0.0253436, 0.026212, 0.0268481", \
                            "0.0240633, 0.0240376, 0.0239941, 0.0239355, 0.0238931, 0.023946, 0.0242132, 0.0247982, 0.0256342, 0.0264161", \
                            "0.0254583, 0.0253892, 0.0252651, 0.0250704, 0.024816, 0.0245623, 0.0244382, 0.024602, 0.0251482, 0.0259121", \
                            "0.0282971, 0.0281565, 0.0279003, 0.0274899, 0.0269256, 0.0262548, 0.025592, 0.0251384, 0.025105, 0.0255341", \
                            "0.0338457, 0.0335944, 0.0331266, 0.032358, 0.0312819, 0.0299702, 0.0285224, 0.0271346, 0.0261256, 0.0257501");
                }
                fall_power ("pwr_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("-0.00557025, -0.00539443, -0.00508344, -0.00463917, -0.00418363, -0.00385772, -0.00367618, -0.00358609, -0.00354375, -0.00352246", \
                            "-0.00624899, -0.00607042, -0.00573754, -0.00521483, -0.00460283, -0.00410495, -0.00380309, -0.00364713, -0.00357214, -0.00353614", \
                            "-0.00690191, -0.00674468, -0.00643531, -0.00589992, -0.00517487, -0.00448307, -0.00401085, -0.00375039, -0.00362114, -0.00355926", \
                            "-0.00741138, -0.00729391, -0.00705144, -0.00658965, -0.0058583, -0.00501323, -0.00433395, -0.00392005, -0.00370376, -0.00359837", \
                            "-0.00768392, -0.00761122, -0.00745451, -0.00712935, -0.00652718, -0.00566069, -0.00479709, -0.00418587, -0.00383928, -0.0036637", \
                            "-0.00765093, -0.00762121, -0.00754984, -0.00737825, -0.00699646, -0.00629429, -0.00537628, -0.00457048, -0.00405021, -0.00376889", \
                            "-0.00715392, -0.00717097, -0.00719045, -0.00718269, -0.00706078, -0.00667617, -0.00593677, -0.00505132, -0.00435074, -0.00392818", \
                            "-0.00582623, -0.00590311, -0.00603842, -0.00623504, -0.00643198, -0.00647634, -0.00617183, -0.00547926, -0.00470422, -0.00413989", \
                            "-0.00295282, -0.00311027, -0.0034049, -0.00388652, -0.00453091, -0.00517736, -0.00556444, -0.0054613, -0.00492663, -0.00433722", \
                            "0.00273224, 0.00247144, 0.00196838, 0.00109817, -0.000192747, -0.00175281, -0.00322474, -0.00421287, -0.00449448, -0.00426249");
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
                    values ("0.0360107, 0.0394581, 0.0457697, 0.0573023, 0.0784534, 0.117502, 0.19, 0.325038, 0.576916, 1.04698", \
                            "0.0388977, 0.0423783, 0.0487574, 0.0604044, 0.081698, 0.120883, 0.19349, 0.328602, 0.58053, 1.05062", \
                            "0.0442628, 0.0477383, 0.0541395, 0.0658633, 0.0873015, 0.12666, 0.199418, 0.334638, 0.586633, 1.05677", \
                            "0.0542139, 0.0576344, 0.0639771, 0.0756862, 0.0972004, 0.136727, 0.20968, 0.345062, 0.597166, 1.06736", \
                            "0.0717567, 0.0755651, 0.0819142, 0.0934657, 0.114899, 0.154487, 0.22762, 0.363205, 0.615475, 1.08578", \
                            "0.0965722, 0.1017, 0.110408, 0.124545, 0.146603, 0.186024, 0.259192, 0.394947, 0.647418, 1.11787", \
                            "0.131064, 0.138087, 0.149983, 0.169188, 0.198663, 0.242035, 0.314924, 0.450655, 0.703264, 1.1739", \
                            "0.178905, 0.18854, 0.20488, 0.231254, 0.271565, 0.330298, 0.413331, 0.548642, 0.801098, 1.27183", \
                            "0.246151, 0.25917, 0.281364, 0.317417, 0.372766, 0.453288, 0.565964, 0.721001, 0.972816, 1.44317", \
                            "0.343374, 0.360562, 0.390055, 0.438433, 0.51359, 0.623959, 0.778543, 0.989026, 1.27418, 1.74347");
                }
                cell_fall ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0359588, 0.0393719, 0.0456809, 0.057333, 0.0788956, 0.118931, 0.193473, 0.332479, 0.591867, 1.07599", \
                            "0.0378786, 0.0413333, 0.0477079, 0.0594477, 0.0811048, 0.121222, 0.195826, 0.33487, 0.59428, 1.07842", \
                            "0.0415272, 0.0450141, 0.0514488, 0.0632836, 0.0850605, 0.125297, 0.199991, 0.339099, 0.598543, 1.08271", \
                            "0.0484956, 0.0519352, 0.0583628, 0.0702509, 0.0921345, 0.132505, 0.207325, 0.346524, 0.606032, 1.09023", \
                            "0.0595711, 0.0637449, 0.0709579, 0.0829657, 0.104824, 0.145275, 0.220219, 0.359536, 0.619122, 1.10338", \
                            "0.0721471, 0.0776381, 0.0870912, 0.102728, 0.127535, 0.168006, 0.242956, 0.382344, 0.64202, 1.12634", \
                            "0.085022, 0.0923123, 0.104838, 0.125479, 0.157979, 0.207196, 0.28322, 0.422461, 0.682125, 1.16647", \
                            "0.0953296, 0.105028, 0.121691, 0.149118, 0.192158, 0.256839, 0.351247, 0.49331, 0.75254, 1.23673", \
                            "0.0976189, 0.11043, 0.132481, 0.168862, 0.226024, 0.311759, 0.435949, 0.612738, 0.876708, 1.35999", \
                            "0.0820071, 0.0987426, 0.127611, 0.175426, 0.250928, 0.364624, 0.529234, 0.761749, 1.08779, 1.57705");
                }
                rise_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0332475, 0.0377925, 0.0462761, 0.0621134, 0.0916774, 0.146861, 0.249869, 0.442146, 0.801048, 1.471", \
                            "0.0332478, 0.0377928, 0.0462766, 0.0621136, 0.091676, 0.14686, 0.249862, 0.442147, 0.801055, 1.471", \
                            "0.0332483, 0.0377914, 0.0462762, 0.0621135, 0.0916752, 0.146861, 0.249871, 0.442144, 0.801053, 1.47101", \
                            "0.0341369, 0.0382725, 0.0462884, 0.0621138, 0.091677, 0.14686, 0.249871, 0.442147, 0.801059, 1.47098", \
                            "0.0404238, 0.0437742, 0.050494, 0.0641377, 0.0918465, 0.146863, 0.249871, 0.442137, 0.801056, 1.47101", \
                            "0.055182, 0.0585489, 0.0640943, 0.074914, 0.0984058, 0.14823, 0.249864, 0.442146, 0.801044, 1.471", \
                            "0.0767641, 0.0810524, 0.0884248, 0.100688, 0.120505, 0.162077, 0.253276, 0.442147, 0.801035, 1.47102", \
                            "0.107883, 0.11373, 0.123626, 0.139659, 0.164712, 0.203213, 0.278994, 0.4484, 0.801058, 1.47102", \
                            "0.151206, 0.159428, 0.173299, 0.195503, 0.229224, 0.278813, 0.35206, 0.493204, 0.810816, 1.47098", \
                            "0.211436, 0.222756, 0.242042, 0.273205, 0.320441, 0.388155, 0.48318, 0.619893, 0.886047, 1.48454");
                }
                fall_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.035494, 0.0399408, 0.048226, 0.0636629, 0.0924378, 0.146109, 0.246254, 0.433164, 0.782033, 1.43324", \
                            "0.0354567, 0.0399155, 0.0482155, 0.0636592, 0.0924368, 0.146106, 0.246253, 0.433169, 0.782049, 1.43322", \
                            "0.0352395, 0.0397664, 0.0481428, 0.0636412, 0.0924361, 0.146109, 0.246252, 0.433167, 0.782031, 1.43324", \
                            "0.0367125, 0.0407387, 0.0484719, 0.0634464, 0.0924043, 0.146107, 0.246257, 0.433156, 0.782049, 1.4332", \
                            "0.0440486, 0.0474424, 0.0540346, 0.0671018, 0.093393, 0.146048, 0.24625, 0.433169, 0.782036, 1.43327", \
                            "0.0558962, 0.0601958, 0.0678132, 0.08055, 0.10307, 0.149919, 0.246191, 0.43315, 0.78203, 1.43326", \
                            "0.0746435, 0.0797048, 0.0885346, 0.103514, 0.128451, 0.169805, 0.254991, 0.433237, 0.782051, 1.43327", \
                            "0.102622, 0.109075, 0.120144, 0.13847, 0.16796, 0.214953, 0.291837, 0.449414, 0.782138, 1.43322", \
                            "0.142593, 0.151142, 0.165721, 0.189537, 0.226836, 0.283877, 0.371655, 0.514339, 0.80915, 1.43328", \
                            "0.199825, 0.211126, 0.230455, 0.262065, 0.311239, 0.384611, 0.492569, 0.655077, 0.920199, 1.47535");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C";
                rise_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00894305, 0.00899989, 0.00907791, 0.00916802, 0.00925381, 0.00932194, 0.00936822, 0.00939606, 0.00941146, 0.00941573", \
                            "0.00878783, 0.00885445, 0.00895146, 0.0090719, 0.00919441, 0.00929692, 0.00937038, 0.00941604, 0.00944206, 0.00945353", \
                            "0.00859613, 0.00866415, 0.00876988, 0.00891332, 0.00907471, 0.00922168, 0.00933276, 0.00940614, 0.00944926, 0.00947153", \
                            "0.00840015, 0.00845942, 0.00855758, 0.00870488, 0.00889201, 0.00908524, 0.00924618, 0.00935916, 0.00942946, 0.00946793", \
                            "0.00824545, 0.00828772, 0.00836225, 0.00848636, 0.00866863, 0.00888814, 0.0091002, 0.00926664, 0.00937726, 0.00944272", \
                            "0.00817281, 0.00819581, 0.00823933, 0.00832004, 0.00845875, 0.00866242, 0.00890112, 0.00911886, 0.00928366, 0.00938872", \
                            "0.00821375, 0.00821946, 0.00823329, 0.00826603, 0.00833815, 0.00847539, 0.00868494, 0.00892446, 0.00913786, 0.00929332", \
                            "0.00842403, 0.00841242, 0.00839686, 0.00838213, 0.00838189, 0.00842337, 0.00853896, 0.00873438, 0.00895606, 0.00916012", \
                            "0.00892968, 0.00889635, 0.00884507, 0.00877453, 0.0086922, 0.00861993, 0.00859494, 0.00865877, 0.00881385, 0.00899992", \
                            "0.00998566, 0.00991959, 0.00981568, 0.00966642, 0.00947358, 0.0092537, 0.00904259, 0.00889313, 0.00885705, 0.00893151");
                }
                fall_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00206871, 0.00209166, 0.00212285, 0.00215875, 0.0021925, 0.0022188, 0.0022365, 0.00224738, 0.00225359, 0.00225768", \
                            "0.00195122, 0.00198384, 0.0020302, 0.00208611, 0.00214109, 0.00218582, 0.00221681, 0.00223609, 0.00224723, 0.00225379", \
                            "0.001795, 0.00183656, 0.00189828, 0.00197722, 0.00206037, 0.00213209, 0.00218385, 0.00221694, 0.00223648, 0.00224772", \
                            "0.00161493, 0.00166006, 0.00173091, 0.00182883, 0.00194192, 0.00204808, 0.00213034, 0.00218519, 0.00221847, 0.00223764", \
                            "0.00144589, 0.00148591, 0.00155278, 0.00165455, 0.00178684, 0.00192707, 0.00204735, 0.00213374, 0.00218849, 0.00222081", \
                            "0.00133291, 0.00136063, 0.00141007, 0.00149329, 0.00161835, 0.00177463, 0.00193022, 0.00205526, 0.00214072, 0.00219325", \
                            "0.00131687, 0.00132926, 0.00135396, 0.00140199, 0.00148881, 0.00162336, 0.0017893, 0.0019477, 0.00206967, 0.00215046", \
                            "0.00145834, 0.00145264, 0.00144763, 0.00145024, 0.00147574, 0.00154527, 0.00167029, 0.00182911, 0.00197834, 0.00209036", \
                            "0.00188604, 0.00185509, 0.00180908, 0.00175026, 0.0016911, 0.00165628, 0.0016765, 0.00176584, 0.00189786, 0.00202443", \
                            "0.00286672, 0.00279623, 0.00268641, 0.00253227, 0.00234389, 0.00214973, 0.00199181, 0.00191272, 0.0019287, 0.00200613");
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
                    values ("0.0468641, 0.0502166, 0.0564094, 0.0678285, 0.0889056, 0.127934, 0.200455, 0.335539, 0.587467, 1.05757", \
                            "0.0497867, 0.0531771, 0.0594305, 0.070934, 0.0921088, 0.131229, 0.203819, 0.338947, 0.590908, 1.06103", \
                            "0.0551233, 0.0585442, 0.0648517, 0.0764451, 0.097741, 0.136993, 0.209698, 0.344908, 0.59691, 1.06706", \
                            "0.0649439, 0.0683657, 0.0746892, 0.0863322, 0.10773, 0.147126, 0.219982, 0.355312, 0.607405, 1.07759", \
                            "0.0828923, 0.0862661, 0.0925321, 0.104128, 0.125533, 0.165015, 0.238021, 0.37351, 0.625719, 1.09599", \
                            "0.111948, 0.116205, 0.123626, 0.136047, 0.15729, 0.196695, 0.269751, 0.405371, 0.657731, 1.12811", \
                            "0.152411, 0.158187, 0.168224, 0.184992, 0.211705, 0.252801, 0.325658, 0.461254, 0.713711, 1.18423", \
                            "0.208586, 0.216493, 0.230243, 0.25317, 0.289528, 0.344374, 0.424192, 0.559434, 0.811735, 1.28228", \
                            "0.286871, 0.297636, 0.316411, 0.347809, 0.397688, 0.472706, 0.580572, 0.731949, 0.983648, 1.45382", \
                            "0.398069, 0.412457, 0.437649, 0.480088, 0.548055, 0.650907, 0.79871, 1.00377, 1.2852, 1.75434");
                }
                cell_fall ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.045236, 0.0486314, 0.0549151, 0.0665379, 0.0880731, 0.128087, 0.202616, 0.341614, 0.600996, 1.08513", \
                            "0.0474451, 0.0508789, 0.0572214, 0.0689206, 0.0905366, 0.130621, 0.205201, 0.344231, 0.603635, 1.08777", \
                            "0.051128, 0.0545983, 0.0610018, 0.0727905, 0.0945131, 0.134699, 0.209359, 0.348441, 0.607873, 1.09204", \
                            "0.0574394, 0.0609364, 0.0673871, 0.0792594, 0.101104, 0.141425, 0.216202, 0.35537, 0.614857, 1.09904", \
                            "0.0673726, 0.0713418, 0.0784321, 0.0905338, 0.112518, 0.153015, 0.227968, 0.367275, 0.626855, 1.1111", \
                            "0.0804767, 0.0852399, 0.093588, 0.107906, 0.132175, 0.173202, 0.24843, 0.387971, 0.647727, 1.13207", \
                            "0.0955285, 0.101836, 0.112736, 0.130878, 0.160059, 0.206816, 0.283989, 0.42397, 0.68405, 1.16862", \
                            "0.108964, 0.117553, 0.132333, 0.156713, 0.195111, 0.253421, 0.342398, 0.486423, 0.747196, 1.23224", \
                            "0.114819, 0.126576, 0.146766, 0.179963, 0.231898, 0.309524, 0.422292, 0.589031, 0.856659, 1.34281", \
                            "0.102928, 0.118854, 0.146216, 0.191222, 0.261618, 0.366481, 0.516929, 0.729146, 1.03793, 1.53442");
                }
                rise_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0412969, 0.0458576, 0.0543704, 0.0702532, 0.0998894, 0.155177, 0.258322, 0.450756, 0.809833, 1.47996", \
                            "0.0412963, 0.0458588, 0.0543705, 0.0702534, 0.0998879, 0.155178, 0.258321, 0.450748, 0.809831, 1.47993", \
                            "0.0412976, 0.0458583, 0.0543706, 0.0702529, 0.0998891, 0.155178, 0.258318, 0.450755, 0.809811, 1.47996", \
                            "0.0412812, 0.0458545, 0.0543709, 0.0702528, 0.0998888, 0.155178, 0.258319, 0.450741, 0.809831, 1.47995", \
                            "0.0449441, 0.048847, 0.0563613, 0.0710141, 0.0998907, 0.155179, 0.258314, 0.45075, 0.809833, 1.47996", \
                            "0.057788, 0.0608903, 0.0669989, 0.0793097, 0.104478, 0.155862, 0.258317, 0.450751, 0.809816, 1.47991", \
                            "0.079607, 0.0837779, 0.0910154, 0.103192, 0.123817, 0.167694, 0.260841, 0.450749, 0.809834, 1.47996", \
                            "0.111579, 0.117137, 0.12667, 0.142345, 0.167182, 0.205968, 0.284496, 0.456068, 0.80982, 1.47994", \
                            "0.156699, 0.164459, 0.177669, 0.199082, 0.232114, 0.281339, 0.354696, 0.498834, 0.818713, 1.47992", \
                            "0.218735, 0.229654, 0.248267, 0.27843, 0.324489, 0.391233, 0.485797, 0.622686, 0.891922, 1.49277");
                }
                fall_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0355317, 0.0399678, 0.0482398, 0.0636664, 0.0924381, 0.146106, 0.246249, 0.433166, 0.782049, 1.43326", \
                            "0.0355351, 0.0399674, 0.0482404, 0.0636667, 0.0924364, 0.146108, 0.24625, 0.433156, 0.782049, 1.4332", \
                            "0.0355548, 0.0399813, 0.048247, 0.0636686, 0.0924377, 0.146106, 0.246249, 0.433151, 0.782037, 1.43327", \
                            "0.0362451, 0.0404257, 0.0484338, 0.0637143, 0.0924417, 0.146107, 0.246249, 0.433151, 0.782013, 1.43324", \
                            "0.0406496, 0.0444383, 0.0517561, 0.0659054, 0.093222, 0.146116, 0.246251, 0.433165, 0.782044, 1.43321", \
                            "0.0502558, 0.0542286, 0.0615219, 0.0743755, 0.0990928, 0.148803, 0.246306, 0.433153, 0.782045, 1.43323", \
                            "0.0663643, 0.0707152, 0.0785075, 0.0923044, 0.116829, 0.16127, 0.252098, 0.433428, 0.782026, 1.43325", \
                            "0.0919173, 0.0971093, 0.106268, 0.122008, 0.148639, 0.194222, 0.276101, 0.443868, 0.78242, 1.43327", \
                            "0.130492, 0.137019, 0.148422, 0.167708, 0.199311, 0.250431, 0.335316, 0.486921, 0.799778, 1.43357", \
                            "0.187635, 0.195956, 0.210556, 0.235194, 0.275001, 0.337159, 0.434002, 0.591671, 0.873895, 1.46084");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C";
                rise_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0119689, 0.0119903, 0.0120219, 0.0120627, 0.0121089, 0.0121546, 0.0121965, 0.0122337, 0.0122663, 0.0122937", \
                            "0.0118278, 0.0118592, 0.0119065, 0.0119692, 0.0120399, 0.0121085, 0.0121678, 0.0122163, 0.0122554, 0.0122883", \
                            "0.0116378, 0.0116777, 0.0117398, 0.0118263, 0.0119284, 0.0120305, 0.0121181, 0.0121865, 0.0122392, 0.0122775", \
                            "0.0114259, 0.0114679, 0.0115367, 0.0116391, 0.0117703, 0.0119109, 0.0120372, 0.0121365, 0.0122085, 0.0122612", \
                            "0.0112405, 0.0112758, 0.011337, 0.0114359, 0.0115776, 0.011747, 0.0119155, 0.0120557, 0.0121597, 0.0122305", \
                            "0.0111321, 0.0111553, 0.0111976, 0.0112715, 0.0113921, 0.0115612, 0.0117559, 0.0119372, 0.012082, 0.0121818", \
                            "0.0111366, 0.0111472, 0.0111676, 0.011207, 0.0112808, 0.0114065, 0.0115861, 0.011786, 0.0119681, 0.0121095", \
                            "0.0113081, 0.0113052, 0.0113022, 0.0113035, 0.0113195, 0.01137, 0.0114783, 0.0116463, 0.0118323, 0.0120029", \
                            "0.0117677, 0.011748, 0.0117162, 0.0116706, 0.0116156, 0.0115677, 0.0115562, 0.0116139, 0.0117411, 0.0118905", \
                            "0.0127543, 0.0127117, 0.0126405, 0.012531, 0.0123789, 0.0121953, 0.0120123, 0.0118761, 0.0118327, 0.0118767");
                }
                fall_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00212744, 0.00214636, 0.00217242, 0.00220255, 0.00223123, 0.00225399, 0.00226921, 0.00227861, 0.00228406, 0.00228787", \
                            "0.00202309, 0.00205125, 0.0020911, 0.00213883, 0.00218629, 0.00222497, 0.00225191, 0.00226874, 0.00227855, 0.0022845", \
                            "0.00188023, 0.00191754, 0.00197235, 0.00204179, 0.0021147, 0.00217741, 0.00222286, 0.00225193, 0.00226912, 0.0022791", \
                            "0.00170769, 0.00175027, 0.00181602, 0.00190538, 0.0020072, 0.00210185, 0.00217478, 0.00222345, 0.00225297, 0.00227004", \
                            "0.00153029, 0.00157082, 0.00163736, 0.00173552, 0.00185987, 0.00198906, 0.00209838, 0.00217635, 0.00222565, 0.00225467", \
                            "0.0013811, 0.00141375, 0.00146949, 0.00155849, 0.00168549, 0.00183778, 0.00198511, 0.00210164, 0.00218048, 0.00222876", \
                            "0.00128568, 0.00130857, 0.00134866, 0.00141587, 0.00152128, 0.00166799, 0.00183712, 0.00199259, 0.0021099, 0.00218662", \
                            "0.00127655, 0.00128866, 0.0013109, 0.00135095, 0.00141984, 0.00152973, 0.00168336, 0.00185661, 0.00201035, 0.00212291", \
                            "0.00145007, 0.00144483, 0.00143964, 0.00144001, 0.00145635, 0.00150324, 0.00159598, 0.00173738, 0.00189916, 0.0020407", \
                            "0.00206312, 0.00202374, 0.00196421, 0.00188672, 0.00180371, 0.00173762, 0.00171223, 0.0017479, 0.00184614, 0.00197437");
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
                    values ("0.052545, 0.0559939, 0.0623457, 0.0740037, 0.0953965, 0.134783, 0.207659, 0.343056, 0.595242, 1.06554", \
                            "0.0556395, 0.0591037, 0.0654792, 0.077169, 0.098597, 0.138017, 0.210918, 0.346331, 0.59853, 1.06884", \
                            "0.0612453, 0.0647304, 0.0711384, 0.0828751, 0.104359, 0.143837, 0.216787, 0.352233, 0.604448, 1.07477", \
                            "0.0713375, 0.0748357, 0.081269, 0.0930487, 0.114595, 0.154146, 0.227168, 0.362674, 0.61493, 1.08528", \
                            "0.089454, 0.0929319, 0.0993501, 0.111132, 0.132709, 0.172315, 0.245415, 0.380991, 0.6333, 1.10368", \
                            "0.120874, 0.124759, 0.131586, 0.143267, 0.164739, 0.20432, 0.277435, 0.413071, 0.665442, 1.13587", \
                            "0.165732, 0.170934, 0.180063, 0.195529, 0.220616, 0.260694, 0.33368, 0.469259, 0.721646, 1.19212", \
                            "0.228172, 0.235234, 0.247633, 0.268625, 0.302556, 0.35477, 0.432492, 0.567781, 0.819978, 1.29039", \
                            "0.315093, 0.324681, 0.34156, 0.370213, 0.416582, 0.487759, 0.591995, 0.740589, 0.992244, 1.46223", \
                            "0.437661, 0.450526, 0.473228, 0.512003, 0.57516, 0.672581, 0.815143, 1.01577, 1.2941, 1.76311");
                }
                cell_fall ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0479401, 0.051321, 0.0575849, 0.0691854, 0.0907038, 0.130706, 0.205223, 0.344212, 0.603589, 1.08771", \
                            "0.0502252, 0.0536411, 0.0599577, 0.0716262, 0.0932165, 0.133282, 0.207845, 0.346864, 0.606256, 1.0904", \
                            "0.0537682, 0.0572186, 0.0635933, 0.075346, 0.0970311, 0.137188, 0.211824, 0.350893, 0.610321, 1.09447", \
                            "0.0593951, 0.0628669, 0.0692821, 0.0811096, 0.102904, 0.143182, 0.217928, 0.357076, 0.616551, 1.10073", \
                            "0.0678667, 0.0715942, 0.0783513, 0.0903151, 0.112202, 0.152611, 0.227501, 0.366763, 0.626315, 1.11054", \
                            "0.0790662, 0.0832375, 0.0907373, 0.104042, 0.127406, 0.168259, 0.24332, 0.382758, 0.642438, 1.12674", \
                            "0.0929456, 0.0980957, 0.107136, 0.122652, 0.148969, 0.193691, 0.270474, 0.410172, 0.670075, 1.15453", \
                            "0.106015, 0.112981, 0.125044, 0.145163, 0.177537, 0.229251, 0.314108, 0.457674, 0.717986, 1.20274", \
                            "0.111449, 0.121161, 0.137893, 0.165515, 0.208992, 0.274813, 0.374551, 0.533832, 0.801126, 1.2865", \
                            "0.0972336, 0.110873, 0.134295, 0.172754, 0.232768, 0.322033, 0.450745, 0.639087, 0.935449, 1.43199");
                }
                rise_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0489314, 0.0534982, 0.0620054, 0.0778703, 0.107475, 0.162743, 0.265915, 0.45843, 0.817642, 1.48795", \
                            "0.0489319, 0.0534967, 0.0620063, 0.0778707, 0.107475, 0.162744, 0.265916, 0.458436, 0.817655, 1.48794", \
                            "0.0489233, 0.053491, 0.0620034, 0.07787, 0.107475, 0.162745, 0.265916, 0.458438, 0.817622, 1.48795", \
                            "0.0487958, 0.0534129, 0.0619691, 0.0778611, 0.107475, 0.162742, 0.265916, 0.458426, 0.817654, 1.48795", \
                            "0.050729, 0.0549142, 0.0628484, 0.0780403, 0.107451, 0.162746, 0.265915, 0.458423, 0.817633, 1.4879", \
                            "0.0610146, 0.0645082, 0.071252, 0.0844674, 0.110689, 0.16307, 0.26591, 0.458432, 0.817653, 1.48795", \
                            "0.0829896, 0.087039, 0.0941137, 0.105983, 0.127738, 0.173281, 0.267847, 0.458422, 0.817648, 1.48792", \
                            "0.115403, 0.120731, 0.129937, 0.145263, 0.169828, 0.209044, 0.289756, 0.463093, 0.817626, 1.48794", \
                            "0.161752, 0.169112, 0.181745, 0.202484, 0.234897, 0.283774, 0.357367, 0.504058, 0.825871, 1.48792", \
                            "0.225761, 0.236128, 0.25391, 0.283005, 0.327968, 0.393894, 0.488118, 0.625319, 0.897327, 1.50015");
                }
                fall_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0355346, 0.039969, 0.048241, 0.0636657, 0.0924381, 0.146109, 0.246248, 0.433152, 0.782043, 1.43326", \
                            "0.0355384, 0.0399713, 0.0482402, 0.0636668, 0.0924378, 0.146109, 0.246252, 0.433169, 0.78203, 1.43327", \
                            "0.0355477, 0.0399774, 0.0482447, 0.0636668, 0.0924368, 0.146109, 0.246257, 0.43315, 0.782041, 1.43324", \
                            "0.0358134, 0.0401613, 0.0483311, 0.06369, 0.0924398, 0.146105, 0.246252, 0.433167, 0.782044, 1.43326", \
                            "0.0384935, 0.042566, 0.0503026, 0.0650013, 0.0929217, 0.146115, 0.246257, 0.43317, 0.782028, 1.43323", \
                            "0.0447496, 0.0488609, 0.0564954, 0.0704995, 0.096872, 0.148111, 0.246386, 0.433167, 0.782043, 1.43324", \
                            "0.0567319, 0.0608792, 0.0685231, 0.0825992, 0.108596, 0.15674, 0.251002, 0.433695, 0.782044, 1.43323", \
                            "0.0782447, 0.0827792, 0.0909472, 0.105513, 0.131618, 0.179305, 0.267965, 0.44239, 0.783001, 1.43323", \
                            "0.113144, 0.118545, 0.12811, 0.144662, 0.172893, 0.221646, 0.309468, 0.473361, 0.798108, 1.43451", \
                            "0.168213, 0.174813, 0.186496, 0.206564, 0.239829, 0.294188, 0.385272, 0.547715, 0.852113, 1.45948");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B";
                rise_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0141905, 0.0142068, 0.014233, 0.0142713, 0.0143219, 0.0143815, 0.0144462, 0.0145113, 0.0145741, 0.0146322", \
                            "0.0140963, 0.0141164, 0.0141484, 0.0141945, 0.0142536, 0.0143215, 0.0143922, 0.0144616, 0.0145272, 0.0145871", \
                            "0.0139804, 0.0140054, 0.0140452, 0.0141028, 0.014176, 0.0142582, 0.0143411, 0.0144187, 0.0144893, 0.0145529", \
                            "0.0138497, 0.0138779, 0.0139239, 0.0139923, 0.0140815, 0.0141827, 0.014284, 0.0143764, 0.0144567, 0.0145258", \
                            "0.0137285, 0.0137555, 0.0138012, 0.0138725, 0.0139721, 0.0140902, 0.0142136, 0.0143256, 0.0144204, 0.0145004", \
                            "0.0136566, 0.0136777, 0.0137146, 0.0137758, 0.0138686, 0.0139905, 0.0141275, 0.0142608, 0.0143748, 0.0144676", \
                            "0.0136764, 0.013689, 0.0137116, 0.0137513, 0.0138173, 0.0139168, 0.0140461, 0.0141849, 0.0143162, 0.0144275", \
                            "0.0138502, 0.0138518, 0.0138559, 0.0138659, 0.0138891, 0.0139369, 0.0140196, 0.0141341, 0.0142569, 0.0143726", \
                            "0.0143039, 0.0142909, 0.0142696, 0.0142383, 0.0141998, 0.0141654, 0.0141537, 0.0141841, 0.0142543, 0.014335", \
                            "0.015278, 0.0152447, 0.0151885, 0.0150993, 0.0149713, 0.0148111, 0.014644, 0.0145062, 0.0144302, 0.0144117");
                }
                fall_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00202835, 0.00204489, 0.00206768, 0.00209421, 0.00212105, 0.00214109, 0.00215433, 0.00216253, 0.00216729, 0.00217087", \
                            "0.00193929, 0.00196362, 0.00199805, 0.0020397, 0.00208208, 0.00211647, 0.00213966, 0.00215416, 0.00216269, 0.00216797", \
                            "0.00180873, 0.00184153, 0.00188985, 0.00195116, 0.00201591, 0.0020719, 0.00211253, 0.00213862, 0.00215403, 0.00216305", \
                            "0.00165247, 0.00169022, 0.00174864, 0.00182809, 0.00191886, 0.00200357, 0.0020691, 0.00211288, 0.00213945, 0.00215492", \
                            "0.00149053, 0.00152684, 0.00158641, 0.00167431, 0.00178573, 0.00190165, 0.0020001, 0.00207029, 0.00211475, 0.00214105", \
                            "0.00135119, 0.00138083, 0.00143129, 0.00151187, 0.0016266, 0.0017641, 0.00189716, 0.0020025, 0.00207381, 0.00211754", \
                            "0.0012526, 0.00127421, 0.00131181, 0.00137432, 0.00147165, 0.00160634, 0.00176079, 0.00190248, 0.0020092, 0.002079", \
                            "0.00121759, 0.00123072, 0.00125434, 0.00129541, 0.00136346, 0.00146902, 0.00161347, 0.00177442, 0.00191637, 0.00201975", \
                            "0.0013204, 0.0013209, 0.00132392, 0.00133485, 0.00136249, 0.00141894, 0.00151628, 0.00165495, 0.00180925, 0.00194203", \
                            "0.00178864, 0.00176263, 0.00172335, 0.00167295, 0.0016215, 0.00158749, 0.00159024, 0.00164482, 0.00175045, 0.00187681");
                }
            }
        }
    }
}
