/*
 * sky130_tt_9fb4d9c.lib: inv_4 and dfxtp_1 of liberty/sky130_tt.lib as commit 9fb4d9c held it, the
 * library whose inv_4 cell_fall misses 5% in its last slew interval and whose dfxtp_1 setup
 * and hold are optimistic between grid points. Cut from that file, unchanged, by
 *   git show 9fb4d9c:liberty/sky130_tt.lib | sed -n -e 12,61p -e 148,312p -e 4265,4511p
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
    lu_table_template ("del_dfxtp_1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
        index_2 ("0.0005, 0.000936276, 0.00175323, 0.00328301, 0.00614761, 0.0115117, 0.0215563, 0.0403653, 0.0755861, 0.141539");
    }
    power_lut_template ("pwr_dfxtp_1") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
        index_2 ("0.0005, 0.000936276, 0.00175323, 0.00328301, 0.00614761, 0.0115117, 0.0215563, 0.0403653, 0.0755861, 0.141539");
    }
    lu_table_template ("con_dfxtp_1") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.01, 0.122474, 1.5");
        index_2 ("0.01, 0.122474, 1.5");
    }
    lu_table_template ("mpw_dfxtp_1") {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.122474, 1.5");
    }
    power_lut_template ("pwr_in_dfxtp_1") {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.122474, 1.5");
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
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        cell_leakage_power : 0.0164718;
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
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 0.0133416;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.0108581;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.021464;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.0188215;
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
                    index_1 ("0.01, 0.122474, 1.5");
                    values ("0.0186078, 0.0179855, 0.0181537");
                }
                fall_power ("pwr_in_dfxtp_1") {
                    index_1 ("0.01, 0.122474, 1.5");
                    values ("0.0312126, 0.0305493, 0.0309569");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("mpw_dfxtp_1") {
                    index_1 ("0.01, 0.122474, 1.5");
                    values ("0.161564, 0.186698, 0.45341");
                }
                fall_constraint ("mpw_dfxtp_1") {
                    index_1 ("0.01, 0.122474, 1.5");
                    values ("0.234526, 0.266248, 0.918754");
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
                    index_1 ("0.01, 0.122474, 1.5");
                    values ("0.00646973, 0.00618337, 0.00689669");
                }
                fall_power ("pwr_in_dfxtp_1") {
                    index_1 ("0.01, 0.122474, 1.5");
                    values ("0.0115305, 0.0111895, 0.0119938");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("con_dfxtp_1") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.01, 0.122474, 1.5");
                    values ("0.0733073, 0.0357414, -0.00594482", \
                            "0.110312, 0.0727323, 0.0277849", \
                            "0.254903, 0.20997, 0.135742");
                }
                fall_constraint ("con_dfxtp_1") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.01, 0.122474, 1.5");
                    values ("0.113924, 0.0773328, -0.0623311", \
                            "0.163876, 0.127007, -0.010705", \
                            "0.666768, 0.626688, 0.475342");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("con_dfxtp_1") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.01, 0.122474, 1.5");
                    values ("-0.0313232, -0.00458966, 0.0254354", \
                            "-0.068027, -0.0409426, -0.00711257", \
                            "-0.164317, -0.134386, -0.0991211");
                }
                fall_constraint ("con_dfxtp_1") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.01, 0.122474, 1.5");
                    values ("-0.0335693, -0.000808622, 0.129382", \
                            "-0.0835713, -0.0497944, 0.0780784", \
                            "-0.497241, -0.475663, -0.364136");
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
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000936276, 0.00175323, 0.00328301, 0.00614761, 0.0115117, 0.0215563, 0.0403653, 0.0755861, 0.141539");
                    values ("0.27175, 0.27572, 0.28268, 0.29491, 0.3169, 0.35737, 0.4323, 0.57143, 0.8311, 1.3166", \
                            "0.27446, 0.27843, 0.28539, 0.29762, 0.31961, 0.36007, 0.43499, 0.57414, 0.8338, 1.3193", \
                            "0.27921, 0.28318, 0.29014, 0.30237, 0.32436, 0.36481, 0.43974, 0.57887, 0.8385, 1.3241", \
                            "0.28753, 0.2915, 0.29846, 0.31069, 0.33268, 0.37314, 0.44806, 0.58717, 0.8468, 1.3324", \
                            "0.30206, 0.30603, 0.31299, 0.32522, 0.34722, 0.38767, 0.46257, 0.60168, 0.8613, 1.3468", \
                            "0.32594, 0.32991, 0.33687, 0.3491, 0.37109, 0.41154, 0.48643, 0.62553, 0.8851, 1.3707", \
                            "0.35842, 0.36239, 0.36935, 0.38159, 0.40358, 0.44401, 0.51889, 0.658, 0.9176, 1.4031", \
                            "0.39851, 0.40248, 0.40944, 0.42168, 0.44367, 0.4841, 0.55896, 0.69808, 0.9578, 1.4433", \
                            "0.44497, 0.44894, 0.45591, 0.46814, 0.49013, 0.53054, 0.6054, 0.74452, 1.0042, 1.4897", \
                            "0.49391, 0.49789, 0.50486, 0.5171, 0.53908, 0.57949, 0.65433, 0.79343, 1.0531, 1.5387");
                }
                cell_fall ("del_dfxtp_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000936276, 0.00175323, 0.00328301, 0.00614761, 0.0115117, 0.0215563, 0.0403653, 0.0755861, 0.141539");
                    values ("0.28698, 0.28995, 0.29484, 0.30266, 0.31502, 0.33499, 0.36892, 0.42993, 0.5432, 0.7549", \
                            "0.28966, 0.29263, 0.29752, 0.30534, 0.3177, 0.33767, 0.3716, 0.4326, 0.5459, 0.7576", \
                            "0.29435, 0.29732, 0.30221, 0.31003, 0.32239, 0.34235, 0.37628, 0.43728, 0.5505, 0.7623", \
                            "0.30253, 0.3055, 0.31039, 0.3182, 0.33056, 0.35054, 0.38447, 0.44545, 0.5587, 0.7705", \
                            "0.31678, 0.31975, 0.32464, 0.33246, 0.34482, 0.3648, 0.39873, 0.45972, 0.5729, 0.7848", \
                            "0.34006, 0.34303, 0.34792, 0.35574, 0.3681, 0.38808, 0.422, 0.48303, 0.5963, 0.8081", \
                            "0.37158, 0.37454, 0.37943, 0.38725, 0.39961, 0.41959, 0.45352, 0.51455, 0.6278, 0.8396", \
                            "0.41001, 0.41298, 0.41787, 0.42569, 0.43805, 0.45802, 0.49194, 0.55294, 0.6663, 0.8781", \
                            "0.45423, 0.45719, 0.46208, 0.4699, 0.48227, 0.50223, 0.53617, 0.59717, 0.7104, 0.9222", \
                            "0.49919, 0.50215, 0.50705, 0.51487, 0.52723, 0.54721, 0.58113, 0.64212, 0.7553, 0.9672");
                }
                rise_transition ("del_dfxtp_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000936276, 0.00175323, 0.00328301, 0.00614761, 0.0115117, 0.0215563, 0.0403653, 0.0755861, 0.141539");
                    values ("0.0255337, 0.0295932, 0.03733, 0.0522886, 0.0813259, 0.136972, 0.242017, 0.439057, 0.808318, 1.50002", \
                            "0.0255337, 0.0295938, 0.0373299, 0.0522886, 0.0813257, 0.136972, 0.242016, 0.43906, 0.808316, 1.50001", \
                            "0.0255332, 0.0295943, 0.0373302, 0.0522888, 0.0813258, 0.136972, 0.242017, 0.439059, 0.808321, 1.50002", \
                            "0.0255337, 0.0295944, 0.0373301, 0.0522893, 0.0813266, 0.136971, 0.242017, 0.439058, 0.808322, 1.50002", \
                            "0.0255373, 0.0295967, 0.0373324, 0.0522906, 0.0813275, 0.136973, 0.242016, 0.439058, 0.808317, 1.50001", \
                            "0.0255407, 0.0296003, 0.0373344, 0.0522926, 0.081328, 0.136973, 0.242017, 0.439057, 0.808322, 1.50002", \
                            "0.0255432, 0.0296029, 0.0373383, 0.0522947, 0.0813298, 0.136974, 0.242018, 0.439059, 0.808321, 1.50001", \
                            "0.0255737, 0.02963, 0.0373598, 0.05231, 0.081338, 0.136977, 0.242018, 0.43906, 0.808318, 1.50002", \
                            "0.0256112, 0.0296649, 0.0373892, 0.0523311, 0.0813497, 0.136982, 0.242022, 0.439059, 0.80832, 1.50002", \
                            "0.0256949, 0.0297408, 0.0374521, 0.0523756, 0.0813744, 0.136993, 0.242026, 0.439066, 0.808322, 1.50002");
                }
                fall_transition ("del_dfxtp_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000936276, 0.00175323, 0.00328301, 0.00614761, 0.0115117, 0.0215563, 0.0403653, 0.0755861, 0.141539");
                    values ("0.0182301, 0.0202586, 0.0238167, 0.0300958, 0.0413713, 0.0622013, 0.102042, 0.17929, 0.327052, 0.605548", \
                            "0.0182306, 0.0202583, 0.0238171, 0.0300967, 0.0413707, 0.0622005, 0.102043, 0.179287, 0.327071, 0.605517", \
                            "0.0182309, 0.0202592, 0.0238174, 0.0300966, 0.0413706, 0.0622018, 0.102047, 0.17929, 0.327056, 0.605516", \
                            "0.0182311, 0.0202588, 0.0238176, 0.0300964, 0.0413717, 0.0621999, 0.102044, 0.17929, 0.327057, 0.605515", \
                            "0.0182314, 0.0202598, 0.023818, 0.0300973, 0.0413716, 0.0622032, 0.102046, 0.17929, 0.32706, 0.605548", \
                            "0.0182313, 0.0202603, 0.0238172, 0.0300975, 0.0413719, 0.0622029, 0.102045, 0.179287, 0.327073, 0.605547", \
                            "0.0182325, 0.0202611, 0.0238193, 0.0300975, 0.0413723, 0.0622011, 0.102043, 0.179288, 0.327074, 0.605525", \
                            "0.0182339, 0.0202634, 0.023821, 0.0300997, 0.0413737, 0.0622017, 0.102043, 0.17929, 0.327074, 0.605549", \
                            "0.0182391, 0.0202678, 0.0238251, 0.0301023, 0.0413752, 0.0622037, 0.102047, 0.17929, 0.327076, 0.605555", \
                            "0.0182483, 0.0202771, 0.0238331, 0.0301097, 0.041381, 0.0622103, 0.102051, 0.17929, 0.32707, 0.605497");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("pwr_dfxtp_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000936276, 0.00175323, 0.00328301, 0.00614761, 0.0115117, 0.0215563, 0.0403653, 0.0755861, 0.141539");
                    values ("0.0373433, 0.0374209, 0.0375132, 0.0376281, 0.0377812, 0.0379687, 0.0381593, 0.038312, 0.0384186, 0.038481", \
                            "0.0372995, 0.0373772, 0.0374697, 0.037585, 0.0377383, 0.0379256, 0.0381155, 0.0382671, 0.0383772, 0.0384378", \
                            "0.0372259, 0.0373043, 0.0373971, 0.0375126, 0.0376663, 0.0378535, 0.0380441, 0.0381957, 0.0383051, 0.0383658", \
                            "0.0370978, 0.0371771, 0.0372707, 0.0373864, 0.0375404, 0.0377282, 0.0379191, 0.0380705, 0.0381791, 0.0382397", \
                            "0.0368477, 0.0369288, 0.0370234, 0.0371398, 0.0372943, 0.0374825, 0.0376736, 0.0378246, 0.0379323, 0.0379949", \
                            "0.0365208, 0.0366038, 0.0366998, 0.0368171, 0.0369725, 0.0371611, 0.0373528, 0.0375043, 0.0376117, 0.0376726", \
                            "0.0362441, 0.0363247, 0.0364194, 0.0365374, 0.0366938, 0.0368827, 0.0370734, 0.0372272, 0.037336, 0.0373988", \
                            "0.0361, 0.0361693, 0.0362579, 0.036375, 0.0365324, 0.0367212, 0.0369121, 0.0370669, 0.0371842, 0.0372454", \
                            "0.0361787, 0.0362323, 0.0363121, 0.0364276, 0.0365853, 0.0367732, 0.036963, 0.0371172, 0.0372372, 0.0373024", \
                            "0.0365982, 0.0366748, 0.0367566, 0.0368701, 0.0370261, 0.0372121, 0.0373999, 0.037555, 0.037673, 0.0377406");
                }
                fall_power ("pwr_dfxtp_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000936276, 0.00175323, 0.00328301, 0.00614761, 0.0115117, 0.0215563, 0.0403653, 0.0755861, 0.141539");
                    values ("0.0408631, 0.0409462, 0.04107, 0.0412323, 0.0414086, 0.0415611, 0.0416716, 0.0417415, 0.0417795, 0.0418126", \
                            "0.0408143, 0.0408973, 0.0410215, 0.041184, 0.0413602, 0.0415126, 0.0416226, 0.0416915, 0.0417291, 0.0417627", \
                            "0.0407304, 0.0408139, 0.0409381, 0.0411009, 0.0412774, 0.0414296, 0.0415395, 0.0416079, 0.0416468, 0.0416799", \
                            "0.0405821, 0.0406659, 0.0407907, 0.0409539, 0.0411307, 0.0412833, 0.041392, 0.0414604, 0.0414986, 0.0415312", \
                            "0.040317, 0.0404017, 0.0405273, 0.0406911, 0.0408687, 0.0410216, 0.0411316, 0.0411997, 0.041237, 0.0412716", \
                            "0.0400266, 0.0401123, 0.0402392, 0.0404041, 0.0405824, 0.0407358, 0.0408454, 0.0409176, 0.0409535, 0.0409866", \
                            "0.0398131, 0.0398992, 0.0400268, 0.0401928, 0.0403723, 0.0405259, 0.0406356, 0.0407098, 0.0407492, 0.0407828", \
                            "0.0397482, 0.0398325, 0.0399591, 0.0401249, 0.0403052, 0.0404594, 0.0405688, 0.0406385, 0.0406872, 0.0407131", \
                            "0.0399343, 0.0400144, 0.040137, 0.0403014, 0.0404818, 0.0406362, 0.0407451, 0.0408144, 0.0408514, 0.0408862", \
                            "0.0405047, 0.0406121, 0.0407388, 0.0409008, 0.0410798, 0.0412333, 0.0413414, 0.0414093, 0.0414452, 0.0414799");
                }
            }
        }
    }
}
