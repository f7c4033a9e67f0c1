/*
 * sky130_tt.lib: NLDM Liberty of 4 sky130_fd_sc_hd cell(s) at sky130A corner tt (1.80 V, 25 C),
 * from stray-ledger's own ngspice runs. Generated file: made by characterise (tcl/stray_ledger/characterise.tcl); do not edit.
 * Made by: bin/stray-ledger liberty/characterise_tt.tcl at commit 5128572 (CI's sample: these cells of liberty/sky130_tt.lib from the same run, each on its sample's subset of the grid)
 * Cells: the kit's layout extracted with its capacitance (signoff extract), with the models of
 * libs.tech/combined. Delay from the input's 50% to the output's 50%; transition 20-80%;
 * the input a straight ramp. A delay is the slowest side state's that its when allows.
 * rise_power and fall_power: the supply's energy over the output edge, less the static current's,
 * less C vdd^2 of the load where the supply charges it (pJ). Leakage at gmin 1e-15 S (nW).
 * Grids: liberty/grid.tcl. Cells: sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__clkbuf_8, sky130_fd_sc_hd__dfxtp_1.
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
        index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.651, 0.859614, 1.136, 1.5");
        index_2 ("0.0005, 0.0010915, 0.00238274, 0.00352, 0.0052015, 0.00769, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
    }
    power_lut_template ("pwr_inv_4") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.651, 0.859614, 1.136, 1.5");
        index_2 ("0.0005, 0.0010915, 0.00238274, 0.00352, 0.0052015, 0.00769, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
    }
    lu_table_template ("del_nand2_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.161785, 1.5");
        index_2 ("0.0005, 0.011406, 0.139209");
    }
    power_lut_template ("pwr_nand2_1") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.161785, 1.5");
        index_2 ("0.0005, 0.011406, 0.139209");
    }
    lu_table_template ("del_clkbuf_8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.161785, 1.5");
        index_2 ("0.0005, 0.0365605, 1.13304");
    }
    power_lut_template ("pwr_clkbuf_8") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.161785, 1.5");
        index_2 ("0.0005, 0.0365605, 1.13304");
    }
    lu_table_template ("del_dfxtp_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.161785, 1.5");
        index_2 ("0.0005, 0.0115117, 0.141539");
    }
    power_lut_template ("pwr_dfxtp_1") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.161785, 1.5");
        index_2 ("0.0005, 0.0115117, 0.141539");
    }
    lu_table_template ("con_dfxtp_1") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.01");
        index_2 ("0.01");
    }
    lu_table_template ("mpw_dfxtp_1") {
        variable_1 : related_pin_transition;
        index_1 ("0.01");
    }
    power_lut_template ("pwr_in_dfxtp_1") {
        variable_1 : input_transition_time;
        index_1 ("0.01");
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
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.651, 0.859614, 1.136, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.00352, 0.0052015, 0.00769, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0186578, 0.0199603, 0.0227402, 0.0251297, 0.0285847, 0.0335727, 0.040741, 0.0662208, 0.120691, 0.238748, 0.495973, 1.05724", \
                            "0.0217728, 0.0230166, 0.0256986, 0.0280291, 0.0314305, 0.036387, 0.0435619, 0.0691761, 0.123845, 0.242055, 0.499368, 1.06068", \
                            "0.0277105, 0.0288892, 0.0314567, 0.0337086, 0.037021, 0.041889, 0.0489951, 0.0746078, 0.129448, 0.247855, 0.505303, 1.06669", \
                            "0.0367329, 0.0383646, 0.0416051, 0.0441834, 0.0474092, 0.0521533, 0.0591342, 0.0845678, 0.139447, 0.258048, 0.515678, 1.07718", \
                            "0.0488518, 0.0510738, 0.0554671, 0.058942, 0.0635868, 0.0696847, 0.0775139, 0.102624, 0.157329, 0.276007, 0.533836, 1.0955", \
                            "0.0656034, 0.0686684, 0.0747202, 0.0794954, 0.0858578, 0.0941681, 0.104771, 0.134889, 0.189206, 0.30773, 0.565655, 1.1275", \
                            "0.0889135, 0.0931033, 0.101405, 0.107974, 0.116736, 0.128176, 0.142738, 0.18368, 0.245679, 0.36374, 0.621525, 1.18346", \
                            "0.122429, 0.127992, 0.139101, 0.147962, 0.159857, 0.175485, 0.195467, 0.251691, 0.335712, 0.46244, 0.719664, 1.28143", \
                            "0.144962, 0.151297, 0.164, 0.174177, 0.187898, 0.206015, 0.229293, 0.29513, 0.393481, 0.537063, 0.793912, 1.35542", \
                            "0.172761, 0.17993, 0.194353, 0.205953, 0.221658, 0.242501, 0.269438, 0.346242, 0.461432, 0.62859, 0.892015, 1.45308", \
                            "0.207555, 0.215633, 0.231927, 0.245076, 0.262941, 0.286761, 0.317726, 0.406907, 0.541779, 0.73715, 1.02235, 1.58273", \
                            "0.251185, 0.260243, 0.278564, 0.293392, 0.313597, 0.340642, 0.375985, 0.478843, 0.636269, 0.864931, 1.19252, 1.75387");
                }
                cell_fall ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.651, 0.859614, 1.136, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.00352, 0.0052015, 0.00769, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0110495, 0.011615, 0.0128137, 0.013838, 0.015314, 0.0174425, 0.0205072, 0.0314827, 0.0551367, 0.106584, 0.218794, 0.4637", \
                            "0.0135222, 0.0141867, 0.0154222, 0.0164459, 0.0179302, 0.0200781, 0.0231717, 0.0342118, 0.0579157, 0.109392, 0.221616, 0.466529", \
                            "0.0162964, 0.017199, 0.0189903, 0.0204101, 0.0223082, 0.0247964, 0.0279407, 0.0390256, 0.062784, 0.114297, 0.226543, 0.471467", \
                            "0.0193193, 0.0205437, 0.0229762, 0.0249071, 0.0274913, 0.0308799, 0.0352163, 0.0475568, 0.0713346, 0.122882, 0.235151, 0.480088", \
                            "0.0221652, 0.023831, 0.0271385, 0.0297633, 0.0332772, 0.0378875, 0.0437885, 0.0605322, 0.0864092, 0.137926, 0.250199, 0.495142", \
                            "0.0238219, 0.0260987, 0.0306146, 0.0341954, 0.0389849, 0.0452648, 0.053299, 0.0760624, 0.110574, 0.164372, 0.276537, 0.521447", \
                            "0.0222559, 0.0253683, 0.0315405, 0.0364333, 0.0429763, 0.0515513, 0.0625134, 0.0935203, 0.140328, 0.20939, 0.322759, 0.567451", \
                            "0.0136503, 0.0178871, 0.0262935, 0.032961, 0.0418818, 0.05358, 0.0685429, 0.110853, 0.174546, 0.267904, 0.404015, 0.648095", \
                            "0.00470822, 0.00963581, 0.0194202, 0.0271855, 0.0375839, 0.0512276, 0.0686923, 0.118119, 0.192503, 0.301277, 0.459142, 0.709099", \
                            "-0.00889628, -0.00318593, 0.00816538, 0.017185, 0.0292741, 0.0451532, 0.0654996, 0.123171, 0.210025, 0.336833, 0.520166, 0.78979", \
                            "-0.0289592, -0.022364, -0.00923327, 0.00121706, 0.0152392, 0.0336874, 0.0573608, 0.124598, 0.226041, 0.374055, 0.587387, 0.895744", \
                            "-0.0576318, -0.0500527, -0.0349328, -0.022872, -0.00665921, 0.0147071, 0.0421766, 0.120407, 0.238752, 0.411522, 0.659968, 1.01747");
                }
                rise_transition ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.651, 0.859614, 1.136, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.00352, 0.0052015, 0.00769, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0121703, 0.0137232, 0.0171132, 0.0200985, 0.0245118, 0.0310416, 0.0406561, 0.0758869, 0.152781, 0.320635, 0.687049, 1.48693", \
                            "0.0121705, 0.0137233, 0.0171132, 0.0200986, 0.0245118, 0.0310416, 0.040656, 0.0758868, 0.152782, 0.320635, 0.687051, 1.48693", \
                            "0.0132507, 0.0145209, 0.0174479, 0.0201542, 0.024512, 0.0310416, 0.0406561, 0.0758867, 0.152782, 0.320633, 0.687052, 1.48693", \
                            "0.0181553, 0.0190378, 0.0212564, 0.0234317, 0.0269051, 0.0324339, 0.0411309, 0.0758866, 0.152782, 0.320634, 0.687051, 1.48693", \
                            "0.025025, 0.0265239, 0.0295371, 0.0319751, 0.0349343, 0.0392031, 0.0463582, 0.0770212, 0.152782, 0.320633, 0.687051, 1.48693", \
                            "0.0350764, 0.0370326, 0.0408996, 0.0439682, 0.048102, 0.0536104, 0.0608689, 0.0858942, 0.154073, 0.320635, 0.687052, 1.48693", \
                            "0.0494016, 0.0521254, 0.0574528, 0.0616197, 0.0671412, 0.0743377, 0.083565, 0.110654, 0.167414, 0.321248, 0.687049, 1.48693", \
                            "0.0690338, 0.0728371, 0.0803217, 0.0861912, 0.0939415, 0.103941, 0.116523, 0.151768, 0.207424, 0.33885, 0.687049, 1.48693", \
                            "0.081572, 0.0859866, 0.0947524, 0.101675, 0.110863, 0.122748, 0.137682, 0.178895, 0.241764, 0.362083, 0.690567, 1.48693", \
                            "0.0965721, 0.101622, 0.111733, 0.119796, 0.130583, 0.144639, 0.162377, 0.211073, 0.283235, 0.400534, 0.705542, 1.48693", \
                            "0.114921, 0.120616, 0.132119, 0.141376, 0.153873, 0.170322, 0.191282, 0.249122, 0.333276, 0.459804, 0.737932, 1.48713", \
                            "0.13758, 0.143915, 0.156816, 0.167288, 0.181562, 0.200549, 0.225023, 0.293541, 0.392764, 0.53686, 0.795454, 1.49987");
                }
                fall_transition ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.651, 0.859614, 1.136, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.00352, 0.0052015, 0.00769, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.00483623, 0.00545882, 0.00681947, 0.00801893, 0.00979338, 0.0124207, 0.0162909, 0.0304776, 0.0614474, 0.129052, 0.276646, 0.598831", \
                            "0.00587217, 0.00633035, 0.00740957, 0.00842483, 0.0100021, 0.0124487, 0.0162909, 0.030477, 0.0614462, 0.129057, 0.276645, 0.598828", \
                            "0.00833104, 0.00892409, 0.010118, 0.0110559, 0.0122433, 0.0142147, 0.0174062, 0.0305195, 0.0614477, 0.129053, 0.276643, 0.598825", \
                            "0.0118191, 0.012585, 0.0141124, 0.0153361, 0.0169961, 0.0192179, 0.0220876, 0.0329603, 0.0615389, 0.129054, 0.276647, 0.598834", \
                            "0.0171027, 0.0181239, 0.0201426, 0.0217434, 0.0238933, 0.0267395, 0.0304438, 0.0413681, 0.0654407, 0.129056, 0.276645, 0.59883", \
                            "0.024932, 0.0263257, 0.0290623, 0.031214, 0.0340814, 0.0378384, 0.0426693, 0.0566888, 0.0793331, 0.134101, 0.276643, 0.598831", \
                            "0.0365286, 0.0384381, 0.0421791, 0.0451109, 0.049, 0.0540638, 0.060518, 0.0789146, 0.107683, 0.155573, 0.281401, 0.598818", \
                            "0.0539102, 0.0565081, 0.0616021, 0.0655998, 0.0708984, 0.0777836, 0.086524, 0.111151, 0.148817, 0.206529, 0.312354, 0.601326", \
                            "0.065742, 0.0687601, 0.074691, 0.0793514, 0.0855337, 0.0935691, 0.103766, 0.132403, 0.175835, 0.241575, 0.346188, 0.613884", \
                            "0.0803346, 0.0838333, 0.0907223, 0.0961435, 0.103346, 0.112719, 0.124613, 0.157965, 0.208222, 0.283479, 0.398157, 0.641675", \
                            "0.0985254, 0.102559, 0.110538, 0.11684, 0.125226, 0.136153, 0.150035, 0.188944, 0.247306, 0.333893, 0.464171, 0.691806", \
                            "0.121188, 0.125812, 0.135008, 0.142297, 0.152037, 0.164757, 0.180945, 0.226345, 0.29425, 0.394239, 0.542964, 0.773598");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.651, 0.859614, 1.136, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.00352, 0.0052015, 0.00769, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0240746, 0.0242726, 0.0246457, 0.0249188, 0.0252497, 0.0256223, 0.0260063, 0.0266881, 0.0271454, 0.0273974, 0.0275225, 0.0275861", \
                            "0.0236234, 0.0237699, 0.0240584, 0.0242822, 0.0245709, 0.0249248, 0.0253277, 0.0261614, 0.0268232, 0.0272264, 0.0274379, 0.0275321", \
                            "0.0233174, 0.0234182, 0.0236219, 0.0237854, 0.0240048, 0.0242903, 0.0246435, 0.0255059, 0.0263516, 0.0269528, 0.0272975, 0.0274781", \
                            "0.0231561, 0.0232195, 0.0233512, 0.0234603, 0.0236108, 0.0238142, 0.0240796, 0.0248202, 0.025736, 0.0265406, 0.027067, 0.0273521", \
                            "0.0231691, 0.0232007, 0.0232702, 0.0233309, 0.0234189, 0.0235442, 0.0237171, 0.0242513, 0.0250646, 0.025979, 0.0267124, 0.0271541", \
                            "0.0234196, 0.0234236, 0.0234376, 0.0234542, 0.0234839, 0.0235343, 0.0236156, 0.0239206, 0.0244958, 0.0253436, 0.026212, 0.0268481", \
                            "0.0240633, 0.0240376, 0.0239941, 0.0239657, 0.0239355, 0.0239087, 0.0238931, 0.023946, 0.0242132, 0.0247982, 0.0256342, 0.0264161", \
                            "0.0254583, 0.0253892, 0.0252651, 0.0251766, 0.0250704, 0.0249482, 0.024816, 0.0245623, 0.0244382, 0.024602, 0.0251482, 0.0259121", \
                            "0.0266373, 0.0265367, 0.0263548, 0.0262245, 0.0260658, 0.0258806, 0.0256738, 0.0252304, 0.0248594, 0.024746, 0.025042, 0.0256961", \
                            "0.0282971, 0.0281565, 0.0279003, 0.0277156, 0.0274899, 0.0272248, 0.0269256, 0.0262548, 0.025592, 0.0251384, 0.025105, 0.0255341", \
                            "0.0306261, 0.0304353, 0.0300839, 0.029829, 0.029516, 0.0291468, 0.0287292, 0.027776, 0.0267602, 0.025889, 0.0254272, 0.0255341", \
                            "0.0338457, 0.0335944, 0.0331266, 0.032783, 0.032358, 0.031854, 0.0312819, 0.0299702, 0.0285224, 0.0271346, 0.0261256, 0.0257501");
                }
                fall_power ("pwr_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.651, 0.859614, 1.136, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.00352, 0.0052015, 0.00769, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("-0.00557025, -0.00539443, -0.00508344, -0.00487331, -0.00463917, -0.00440144, -0.00418363, -0.00385772, -0.00367618, -0.00358609, -0.00354375, -0.00352246", \
                            "-0.00624899, -0.00607042, -0.00573754, -0.00549809, -0.00521483, -0.00490656, -0.00460283, -0.00410495, -0.00380309, -0.00364713, -0.00357214, -0.00353614", \
                            "-0.00690191, -0.00674468, -0.00643531, -0.00619826, -0.00589992, -0.00554981, -0.00517487, -0.00448307, -0.00401085, -0.00375039, -0.00362114, -0.00355926", \
                            "-0.00741138, -0.00729391, -0.00705144, -0.00685403, -0.00658965, -0.00625359, -0.0058583, -0.00501323, -0.00433395, -0.00392005, -0.00370376, -0.00359837", \
                            "-0.00768392, -0.00761122, -0.00745451, -0.00732007, -0.00712935, -0.00686747, -0.00652718, -0.00566069, -0.00479709, -0.00418587, -0.00383928, -0.0036637", \
                            "-0.00765093, -0.00762121, -0.00754984, -0.00748227, -0.00737825, -0.00722193, -0.00699646, -0.00629429, -0.00537628, -0.00457048, -0.00405021, -0.00376889", \
                            "-0.00715392, -0.00717097, -0.00719045, -0.00719372, -0.00718269, -0.00714403, -0.00706078, -0.00667617, -0.00593677, -0.00505132, -0.00435074, -0.00392818", \
                            "-0.00582623, -0.00590311, -0.00603842, -0.00613092, -0.00623504, -0.00634108, -0.00643198, -0.00647634, -0.00617183, -0.00547926, -0.00470422, -0.00413989", \
                            "-0.00464407, -0.00475814, -0.00496709, -0.00511616, -0.00529415, -0.00549249, -0.0056941, -0.0060106, -0.00601585, -0.00556364, -0.00485388, -0.00424998", \
                            "-0.00295282, -0.00311027, -0.0034049, -0.00362073, -0.00388652, -0.00419557, -0.00453091, -0.00517736, -0.00556444, -0.0054613, -0.00492663, -0.00433722", \
                            "-0.000566225, -0.000773278, -0.00116552, -0.00145972, -0.00182863, -0.0022707, -0.00276903, -0.00382487, -0.0046907, -0.00505995, -0.0048453, -0.00436325", \
                            "0.00273224, 0.00247144, 0.00196838, 0.00158611, 0.00109817, 0.000500625, -0.000192747, -0.00175281, -0.00322474, -0.00421287, -0.00449448, -0.00426249");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        cell_leakage_power : 0.00145377;
        leakage_power () {
            when : "!A&!B";
            value : 2.11081e-05;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.000208184;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.000165692;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0054201;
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
            capacitance : 0.00248328;
            rise_capacitance : 0.00248291;
            fall_capacitance : 0.00248365;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00241503;
            rise_capacitance : 0.00242677;
            fall_capacitance : 0.00240329;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A | !B";
            max_capacitance : 0.139209;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "B";
                cell_rise ("del_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.0287905, 0.111448, 1.05247", \
                            "0.0849379, 0.179557, 1.12295", \
                            "0.307883, 0.60984, 1.74868");
                }
                cell_fall ("del_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.0223624, 0.0816122, 0.765482", \
                            "0.0499531, 0.13458, 0.819061", \
                            "0.0187706, 0.288692, 1.29882");
                }
                rise_transition ("del_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.0239368, 0.138337, 1.47881", \
                            "0.0474794, 0.140318, 1.47881", \
                            "0.182197, 0.377778, 1.49203");
                }
                fall_transition ("del_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.0172317, 0.095305, 1.00955", \
                            "0.0403858, 0.10562, 1.00954", \
                            "0.163636, 0.332032, 1.09989");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("pwr_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.00772238, 0.00824888, 0.00835877", \
                            "0.00709988, 0.0074828, 0.00823456", \
                            "0.00922513, 0.00832663, 0.00780435");
                }
                fall_power ("pwr_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("6.6742e-05, 0.000300057, 0.000342583", \
                            "-0.000632771, -0.000155478, 0.000279985", \
                            "0.0013123, 0.000349756, 0.000121031");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                cell_rise ("del_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.0377686, 0.119453, 1.06051", \
                            "0.101279, 0.188886, 1.13102", \
                            "0.366675, 0.635927, 1.75818");
                }
                cell_fall ("del_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.0263066, 0.0852862, 0.769098", \
                            "0.055191, 0.13073, 0.816176", \
                            "0.0360442, 0.281632, 1.2167");
                }
                rise_transition ("del_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.031642, 0.146352, 1.48745", \
                            "0.0505378, 0.147597, 1.48745", \
                            "0.190856, 0.381109, 1.50004");
                }
                fall_transition ("del_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.0172384, 0.0953048, 1.00956", \
                            "0.033624, 0.101246, 1.00956", \
                            "0.152092, 0.27747, 1.06598");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("pwr_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.0103193, 0.0105139, 0.010649", \
                            "0.00980262, 0.0100806, 0.0105299", \
                            "0.0117186, 0.0110504, 0.010448");
                }
                fall_power ("pwr_nand2_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.011406, 0.139209");
                    values ("0.000135046, 0.000297683, 0.000328928", \
                            "-0.000527728, -7.99096e-05, 0.000277951", \
                            "0.000528949, -3.30881e-06, 9.18749e-05");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 13.7632;
        cell_leakage_power : 0.0138393;
        leakage_power () {
            when : "!A";
            value : 0.0217959;
        }
        leakage_power () {
            when : "A";
            value : 0.00588262;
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
            capacitance : 0.00424785;
            rise_capacitance : 0.00424819;
            fall_capacitance : 0.00424751;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A";
            max_capacitance : 1.13304;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_clkbuf_8") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0365605, 1.13304");
                    values ("0.0824826, 0.126016, 1.13817", \
                            "0.138046, 0.181488, 1.19394", \
                            "0.289612, 0.363289, 1.38242");
                }
                cell_fall ("del_clkbuf_8") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0365605, 1.13304");
                    values ("0.104865, 0.14484, 0.856756", \
                            "0.174141, 0.213877, 0.92606", \
                            "0.555931, 0.621686, 1.35173");
                }
                rise_transition ("del_clkbuf_8") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0365605, 1.13304");
                    values ("0.0209512, 0.0650664, 1.49894", \
                            "0.0223997, 0.065467, 1.49894", \
                            "0.0590435, 0.0999187, 1.49982");
                }
                fall_transition ("del_clkbuf_8") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0365605, 1.13304");
                    values ("0.0222063, 0.0524899, 0.96973", \
                            "0.0222468, 0.0526408, 0.969715", \
                            "0.0566857, 0.0905169, 0.971281");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_clkbuf_8") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0365605, 1.13304");
                    values ("0.0397799, 0.0427539, 0.0462311", \
                            "0.0385342, 0.0405838, 0.0448631", \
                            "0.0418857, 0.041294, 0.045133");
                }
                fall_power ("pwr_clkbuf_8") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0365605, 1.13304");
                    values ("0.0500368, 0.0538442, 0.0578976", \
                            "0.0489592, 0.0520484, 0.0567706", \
                            "0.0529175, 0.0522153, 0.0576871");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        cell_leakage_power : 0.0168222;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.0173019;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.0150588;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.0200375;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.0148907;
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
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.00203686;
            rise_capacitance : 0.00203678;
            fall_capacitance : 0.00203694;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("pwr_in_dfxtp_1") {
                    index_1 ("0.01");
                    values ("0.0186078");
                }
                fall_power ("pwr_in_dfxtp_1") {
                    index_1 ("0.01");
                    values ("0.0312126");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("mpw_dfxtp_1") {
                    index_1 ("0.01");
                    values ("0.161564");
                }
                fall_constraint ("mpw_dfxtp_1") {
                    index_1 ("0.01");
                    values ("0.234526");
                }
            }
        }
        pin ("D") {
            direction : input;
            nextstate_type : data;
            capacitance : 0.00182923;
            rise_capacitance : 0.0018291;
            fall_capacitance : 0.00182936;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("pwr_in_dfxtp_1") {
                    index_1 ("0.01");
                    values ("0.00646973");
                }
                fall_power ("pwr_in_dfxtp_1") {
                    index_1 ("0.01");
                    values ("0.0115305");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("con_dfxtp_1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("0.0736376");
                }
                fall_constraint ("con_dfxtp_1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("0.114227");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("con_dfxtp_1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("-0.0310118");
                }
                fall_constraint ("con_dfxtp_1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("-0.0333286");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.141539;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("del_dfxtp_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0115117, 0.141539");
                    values ("0.27175, 0.35737, 1.3166", \
                            "0.32594, 0.41154, 1.3707", \
                            "0.49391, 0.57949, 1.5387");
                }
                cell_fall ("del_dfxtp_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0115117, 0.141539");
                    values ("0.28698, 0.33499, 0.7549", \
                            "0.34006, 0.38808, 0.8081", \
                            "0.49919, 0.54721, 0.9672");
                }
                rise_transition ("del_dfxtp_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0115117, 0.141539");
                    values ("0.0255337, 0.136972, 1.50002", \
                            "0.0255407, 0.136973, 1.50002", \
                            "0.0256949, 0.136993, 1.50002");
                }
                fall_transition ("del_dfxtp_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0115117, 0.141539");
                    values ("0.0182301, 0.0622013, 0.605548", \
                            "0.0182313, 0.0622029, 0.605547", \
                            "0.0182483, 0.0622103, 0.605497");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("pwr_dfxtp_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0115117, 0.141539");
                    values ("0.0373433, 0.0379687, 0.038481", \
                            "0.0365208, 0.0371611, 0.0376726", \
                            "0.0365982, 0.0372121, 0.0377406");
                }
                fall_power ("pwr_dfxtp_1") {
                    index_1 ("0.01, 0.161785, 1.5");
                    index_2 ("0.0005, 0.0115117, 0.141539");
                    values ("0.0408631, 0.0415611, 0.0418126", \
                            "0.0400266, 0.0407358, 0.0409866", \
                            "0.0405047, 0.0412333, 0.0414799");
                }
            }
        }
    }
}
