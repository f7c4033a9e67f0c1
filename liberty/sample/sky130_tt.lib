/*
 * sky130_tt.lib: NLDM Liberty of 2 sky130_fd_sc_hd cell(s) at sky130A corner tt (1.80 V, 25 C),
 * from stray-ledger's own ngspice runs. Generated file: made by characterise (tcl/stray_ledger/characterise.tcl); do not edit.
 * Made by: bin/stray-ledger liberty/characterise_tt.tcl at commit 57d7b4c (CI's sample: these cells of liberty/sky130_tt.lib, from the same run)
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
                    values ("0.0186571, 0.0199595, 0.0227394, 0.0285837, 0.0407409, 0.0662209, 0.120691, 0.238748, 0.495973, 1.05724", \
                            "0.0217728, 0.0230165, 0.025697, 0.0314284, 0.0435601, 0.0691759, 0.123845, 0.242055, 0.499369, 1.06068", \
                            "0.0277104, 0.0288891, 0.0314564, 0.037018, 0.0489918, 0.0746058, 0.129446, 0.247854, 0.505302, 1.06669", \
                            "0.0367327, 0.0383643, 0.0416046, 0.0474085, 0.0591285, 0.0845619, 0.139445, 0.258045, 0.515676, 1.07718", \
                            "0.0488514, 0.0510735, 0.0554664, 0.0635858, 0.0775125, 0.102612, 0.157319, 0.276005, 0.533831, 1.0955", \
                            "0.0656027, 0.0686681, 0.0747192, 0.0858565, 0.104769, 0.134886, 0.189186, 0.307715, 0.565652, 1.12749", \
                            "0.0889129, 0.0931025, 0.101405, 0.116734, 0.142735, 0.183675, 0.245674, 0.363704, 0.621508, 1.18346", \
                            "0.122429, 0.127992, 0.1391, 0.159856, 0.195465, 0.251686, 0.335707, 0.462378, 0.719602, 1.28142", \
                            "0.172761, 0.179929, 0.194352, 0.221657, 0.269435, 0.346237, 0.461423, 0.628573, 0.891892, 1.45299", \
                            "0.251185, 0.260242, 0.278566, 0.313597, 0.375982, 0.478838, 0.636254, 0.864904, 1.19248, 1.75366");
                }
                cell_fall ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0110487, 0.0116142, 0.0128128, 0.015313, 0.0205071, 0.0314828, 0.0551367, 0.106583, 0.218794, 0.463699", \
                            "0.0135222, 0.0141866, 0.0154203, 0.0179284, 0.0231701, 0.034212, 0.0579158, 0.109392, 0.221616, 0.466529", \
                            "0.0162963, 0.0171987, 0.0189899, 0.0223041, 0.0279373, 0.0390234, 0.0627832, 0.114298, 0.226542, 0.471464", \
                            "0.019319, 0.0205432, 0.0229756, 0.0274902, 0.035209, 0.047551, 0.0713328, 0.122881, 0.23515, 0.480088", \
                            "0.0221649, 0.0238307, 0.0271375, 0.0332757, 0.0437863, 0.0605168, 0.0863997, 0.137925, 0.250197, 0.495141", \
                            "0.0238217, 0.0260981, 0.0306136, 0.0389831, 0.0532967, 0.0760583, 0.11055, 0.16436, 0.276538, 0.521448", \
                            "0.0222551, 0.0253678, 0.0315389, 0.0429748, 0.0625093, 0.0935154, 0.140318, 0.209352, 0.322744, 0.567451", \
                            "0.0136501, 0.0178868, 0.0262915, 0.0418797, 0.0685389, 0.110847, 0.174538, 0.267825, 0.403945, 0.648085", \
                            "-0.00889629, -0.00318648, 0.00816563, 0.0292729, 0.0654949, 0.123162, 0.210009, 0.336806, 0.520034, 0.789703", \
                            "-0.0576332, -0.0500527, -0.0349315, -0.00666053, 0.042173, 0.120401, 0.238738, 0.411495, 0.65992, 1.01724");
                }
                rise_transition ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0121706, 0.0137237, 0.0171138, 0.0245119, 0.0406562, 0.0758869, 0.152781, 0.320634, 0.68705, 1.48693", \
                            "0.0121704, 0.0137234, 0.0171151, 0.0245133, 0.040657, 0.0758868, 0.152782, 0.320635, 0.68705, 1.48693", \
                            "0.0132511, 0.0145213, 0.0174485, 0.0245141, 0.0406591, 0.0758876, 0.152782, 0.320635, 0.68705, 1.48693", \
                            "0.0181566, 0.0190384, 0.0212581, 0.0269073, 0.0411426, 0.0758892, 0.152783, 0.320635, 0.687049, 1.48693", \
                            "0.0250273, 0.0265258, 0.0295405, 0.0349382, 0.0463617, 0.0770392, 0.152788, 0.320635, 0.687051, 1.48693", \
                            "0.0350783, 0.037036, 0.0409045, 0.0481061, 0.0608757, 0.0858996, 0.154095, 0.320641, 0.68705, 1.48693", \
                            "0.0494051, 0.0521285, 0.0574564, 0.0671484, 0.0835759, 0.110668, 0.167428, 0.321288, 0.687058, 1.48693", \
                            "0.0690394, 0.0728403, 0.0803285, 0.0939501, 0.116536, 0.151787, 0.207455, 0.338968, 0.687083, 1.48693", \
                            "0.0965748, 0.101625, 0.111741, 0.13059, 0.162391, 0.2111, 0.283272, 0.400585, 0.705719, 1.48698", \
                            "0.137582, 0.143919, 0.156818, 0.181569, 0.225038, 0.293571, 0.392811, 0.53693, 0.795546, 1.50009");
                }
                fall_transition ("del_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.00483927, 0.00546143, 0.00682157, 0.0097946, 0.0162907, 0.0304771, 0.0614476, 0.129054, 0.276643, 0.598817", \
                            "0.00587245, 0.00633066, 0.00741388, 0.0100079, 0.0162934, 0.0304771, 0.0614479, 0.129057, 0.276643, 0.598825", \
                            "0.00833165, 0.00892468, 0.0101196, 0.0122563, 0.017416, 0.0305241, 0.0614474, 0.129056, 0.276648, 0.598819", \
                            "0.0118208, 0.0125868, 0.0141149, 0.0169988, 0.0220938, 0.0329768, 0.0615419, 0.129056, 0.276648, 0.598832", \
                            "0.0171045, 0.0181265, 0.0201449, 0.0238964, 0.0304502, 0.0413793, 0.065457, 0.129054, 0.276645, 0.598821", \
                            "0.0249342, 0.0263274, 0.0290648, 0.0340842, 0.0426767, 0.0566982, 0.0793767, 0.134122, 0.276634, 0.598826", \
                            "0.0365308, 0.0384422, 0.0421819, 0.0490067, 0.0605235, 0.0789268, 0.107709, 0.155682, 0.281422, 0.598822", \
                            "0.0539124, 0.0565113, 0.0616058, 0.0709045, 0.0865352, 0.111169, 0.148848, 0.206633, 0.312502, 0.601334", \
                            "0.0803398, 0.0838366, 0.0907281, 0.103351, 0.124625, 0.157983, 0.208255, 0.28352, 0.398301, 0.641854", \
                            "0.121189, 0.125814, 0.135006, 0.15204, 0.180962, 0.226373, 0.29428, 0.394309, 0.543078, 0.77418");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("0.0240732, 0.0242714, 0.0246443, 0.0252484, 0.026006, 0.0266881, 0.0271454, 0.0273974, 0.0275224, 0.0275861", \
                            "0.0236232, 0.0237697, 0.0240559, 0.0245682, 0.0253259, 0.0261612, 0.0268214, 0.0272264, 0.0274378, 0.0275321", \
                            "0.023317, 0.0234178, 0.0236213, 0.0240001, 0.0246392, 0.0255033, 0.026348, 0.026951, 0.0272956, 0.0274781", \
                            "0.0231554, 0.0232187, 0.0233503, 0.0236097, 0.0240708, 0.024813, 0.0257324, 0.026537, 0.0270652, 0.0273521", \
                            "0.0231687, 0.0232004, 0.0232696, 0.0234176, 0.0237147, 0.0242356, 0.025052, 0.0259772, 0.0267088, 0.0271541", \
                            "0.0234194, 0.0234234, 0.0234374, 0.0234833, 0.0236132, 0.0239161, 0.0244688, 0.0253274, 0.0262102, 0.0268481", \
                            "0.0240631, 0.0240375, 0.0239939, 0.0239353, 0.0238926, 0.0239411, 0.0242042, 0.024755, 0.0256162, 0.0264161", \
                            "0.0254581, 0.025389, 0.0252649, 0.0250702, 0.0248158, 0.0245616, 0.0244292, 0.0245066, 0.0250798, 0.0258941", \
                            "0.0282969, 0.0281565, 0.0278999, 0.0274897, 0.0269256, 0.026255, 0.0255884, 0.0251168, 0.0249502, 0.0254441", \
                            "0.0338455, 0.0335943, 0.0331264, 0.032358, 0.0312817, 0.0299707, 0.0285242, 0.027122, 0.0260824, 0.0254981");
                }
                fall_power ("pwr_inv_4") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.0010915, 0.00238274, 0.0052015, 0.0113549, 0.0247876, 0.0541112, 0.118125, 0.257865, 0.562919");
                    values ("-0.00557104, -0.00539507, -0.00508393, -0.00463935, -0.00418331, -0.00385736, -0.00367574, -0.00358587, -0.00354356, -0.003523", \
                            "-0.0062488, -0.00607022, -0.00573886, -0.00521567, -0.00460314, -0.00410478, -0.00380284, -0.003647, -0.00357203, -0.00353649", \
                            "-0.00690186, -0.00674473, -0.00643555, -0.00590376, -0.00517566, -0.0044832, -0.00401069, -0.00375025, -0.00362103, -0.00355942", \
                            "-0.00741158, -0.00729411, -0.00705171, -0.00658997, -0.0058624, -0.0050138, -0.00433393, -0.00391999, -0.00370363, -0.00359839", \
                            "-0.00768434, -0.00761135, -0.00745464, -0.00712949, -0.00652729, -0.00566424, -0.00479744, -0.00418575, -0.00383923, -0.00366373", \
                            "-0.00765106, -0.00762134, -0.00755002, -0.00737856, -0.00699641, -0.00629413, -0.00537842, -0.00457079, -0.00405008, -0.00376889", \
                            "-0.00715415, -0.00717142, -0.00719053, -0.00718269, -0.00706081, -0.00667629, -0.00593713, -0.00505191, -0.00435081, -0.00392812", \
                            "-0.00582637, -0.00590341, -0.00603849, -0.00623512, -0.00643205, -0.00647611, -0.00617141, -0.00548084, -0.00470423, -0.00413981", \
                            "-0.00295274, -0.00311048, -0.00340499, -0.00388662, -0.0045307, -0.00517688, -0.00556324, -0.00546034, -0.00492833, -0.00433711", \
                            "0.00273221, 0.00247128, 0.00196814, 0.00109806, -0.000192915, -0.00175234, -0.00322355, -0.00421091, -0.00449223, -0.00426153");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.0048;
        cell_leakage_power : 0.00109441;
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
            value : 2.2073e-05;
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
                    values ("0.0360103, 0.039458, 0.0457691, 0.0573022, 0.0784533, 0.117502, 0.19, 0.325034, 0.576914, 1.04698", \
                            "0.0388976, 0.042378, 0.0487577, 0.0604038, 0.0816974, 0.120883, 0.193489, 0.3286, 0.58053, 1.05062", \
                            "0.0442629, 0.0477384, 0.054139, 0.0658635, 0.087301, 0.126658, 0.199416, 0.334639, 0.586639, 1.05676", \
                            "0.0542117, 0.0576315, 0.0639746, 0.0756827, 0.0971989, 0.136723, 0.209677, 0.345059, 0.597163, 1.06737", \
                            "0.0717464, 0.0755557, 0.0819051, 0.0934557, 0.114891, 0.154485, 0.227618, 0.363204, 0.615472, 1.08576", \
                            "0.0965717, 0.101698, 0.110405, 0.124525, 0.146586, 0.186008, 0.259189, 0.394944, 0.647409, 1.11786", \
                            "0.131061, 0.138084, 0.149978, 0.169184, 0.198624, 0.242001, 0.314903, 0.450654, 0.703264, 1.1739", \
                            "0.178902, 0.188539, 0.204875, 0.231248, 0.271555, 0.330228, 0.41327, 0.548608, 0.801102, 1.27183", \
                            "0.246148, 0.259167, 0.281358, 0.317411, 0.372756, 0.453267, 0.565818, 0.720895, 0.972765, 1.44318", \
                            "0.343372, 0.360563, 0.390051, 0.438427, 0.513576, 0.623933, 0.778504, 0.988775, 1.274, 1.74339");
                }
                cell_fall ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0359588, 0.039372, 0.0456806, 0.0573329, 0.0788954, 0.118931, 0.193472, 0.332479, 0.591867, 1.076", \
                            "0.0378785, 0.0413337, 0.0477083, 0.0594475, 0.0811053, 0.121223, 0.195826, 0.334869, 0.59428, 1.07842", \
                            "0.0415274, 0.0450143, 0.051449, 0.0632841, 0.08506, 0.125296, 0.199991, 0.339098, 0.598545, 1.08271", \
                            "0.0484928, 0.0519311, 0.0583593, 0.0702476, 0.0921335, 0.132504, 0.207325, 0.346524, 0.606031, 1.09023", \
                            "0.0595611, 0.0637333, 0.0709479, 0.0829565, 0.104816, 0.145274, 0.220219, 0.359532, 0.619124, 1.10337", \
                            "0.0721458, 0.077636, 0.0870891, 0.102707, 0.127512, 0.167992, 0.242955, 0.382345, 0.642025, 1.12634", \
                            "0.0850203, 0.0923088, 0.104834, 0.125474, 0.157932, 0.207159, 0.283199, 0.422459, 0.682122, 1.16647", \
                            "0.0953274, 0.105026, 0.121685, 0.149112, 0.192148, 0.256749, 0.351179, 0.493272, 0.75254, 1.23672", \
                            "0.0976144, 0.110425, 0.132476, 0.168852, 0.226011, 0.311741, 0.435813, 0.612621, 0.87665, 1.35998", \
                            "0.0820003, 0.0987404, 0.127603, 0.175418, 0.250917, 0.364594, 0.529189, 0.761507, 1.08757, 1.57697");
                }
                rise_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0332437, 0.0377889, 0.0462735, 0.0621119, 0.0916773, 0.146861, 0.249871, 0.442145, 0.801058, 1.47101", \
                            "0.0332442, 0.0377897, 0.046274, 0.0621122, 0.0916757, 0.146862, 0.249862, 0.442135, 0.801034, 1.47101", \
                            "0.0332458, 0.0377904, 0.0462757, 0.0621127, 0.0916754, 0.146858, 0.249871, 0.442147, 0.80104, 1.47099", \
                            "0.0341445, 0.0382792, 0.0462936, 0.0621143, 0.091677, 0.146859, 0.249868, 0.442145, 0.801059, 1.47102", \
                            "0.0404483, 0.0437976, 0.0505196, 0.0641543, 0.0918567, 0.14686, 0.249871, 0.442143, 0.801052, 1.47097", \
                            "0.0551804, 0.0585523, 0.0640989, 0.0749419, 0.0984398, 0.148249, 0.249865, 0.442146, 0.801055, 1.47099", \
                            "0.0767744, 0.081055, 0.0884351, 0.100708, 0.120569, 0.162152, 0.253317, 0.442148, 0.801035, 1.47102", \
                            "0.107893, 0.113744, 0.123647, 0.139688, 0.164738, 0.20329, 0.279127, 0.448456, 0.801059, 1.47102", \
                            "0.151214, 0.159449, 0.173322, 0.195533, 0.229251, 0.278878, 0.352202, 0.493436, 0.810881, 1.47099", \
                            "0.211437, 0.222766, 0.242064, 0.273231, 0.320473, 0.388244, 0.483278, 0.620142, 0.886482, 1.48472");
                }
                fall_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0354886, 0.0399365, 0.0482233, 0.0636615, 0.0924361, 0.146109, 0.246257, 0.433162, 0.782049, 1.4332", \
                            "0.0354531, 0.039913, 0.048212, 0.0636584, 0.0924376, 0.146109, 0.246251, 0.43315, 0.782021, 1.43327", \
                            "0.0352369, 0.0397664, 0.0481419, 0.0636401, 0.0924356, 0.146108, 0.246254, 0.433169, 0.782017, 1.43327", \
                            "0.0367188, 0.0407443, 0.0484742, 0.0634508, 0.0924052, 0.146108, 0.246256, 0.433159, 0.78203, 1.43326", \
                            "0.0440656, 0.0474463, 0.0540492, 0.0671205, 0.0934038, 0.146046, 0.246256, 0.433155, 0.782048, 1.43325", \
                            "0.0558994, 0.0602055, 0.0678185, 0.0805774, 0.103113, 0.149934, 0.246197, 0.433157, 0.782046, 1.43327", \
                            "0.0746507, 0.0797175, 0.0885515, 0.103528, 0.1285, 0.169871, 0.255029, 0.433239, 0.782034, 1.43327", \
                            "0.102636, 0.10909, 0.120165, 0.13849, 0.167992, 0.215103, 0.29196, 0.449472, 0.782129, 1.43323", \
                            "0.142601, 0.151154, 0.165738, 0.18956, 0.226873, 0.283937, 0.371789, 0.514444, 0.809249, 1.43328", \
                            "0.199827, 0.211136, 0.230475, 0.262095, 0.311274, 0.384699, 0.492651, 0.655317, 0.92036, 1.47553");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C";
                rise_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00894309, 0.00899996, 0.00907781, 0.00916765, 0.00925345, 0.00932175, 0.00936786, 0.00939552, 0.00940965, 0.00941572", \
                            "0.00878788, 0.00885453, 0.00895156, 0.00907171, 0.00919405, 0.00929673, 0.00937002, 0.00941568, 0.00944205, 0.00945352", \
                            "0.00859596, 0.00866402, 0.00876978, 0.00891331, 0.00907453, 0.00922149, 0.0093324, 0.00940578, 0.00944745, 0.00947152", \
                            "0.00839913, 0.00845848, 0.00855657, 0.00870379, 0.00889165, 0.00908451, 0.00924582, 0.00935862, 0.00942945, 0.00946792", \
                            "0.00824192, 0.00828435, 0.00835916, 0.00848347, 0.00866593, 0.00888777, 0.00909984, 0.00926592, 0.00937725, 0.00944092", \
                            "0.00817264, 0.00819544, 0.00823869, 0.00831067, 0.00845227, 0.00865809, 0.00890094, 0.00911778, 0.00928185, 0.00938692", \
                            "0.0082137, 0.00821928, 0.00823309, 0.00826513, 0.00831727, 0.00846261, 0.00867756, 0.0089241, 0.00913785, 0.00929512", \
                            "0.00842408, 0.00841231, 0.00839685, 0.00838195, 0.00838098, 0.00838413, 0.0085152, 0.00872285, 0.00895785, 0.00915832", \
                            "0.0089297, 0.00889636, 0.00884509, 0.00877453, 0.0086922, 0.00861903, 0.00852239, 0.00861863, 0.00879585, 0.00899992", \
                            "0.00998572, 0.00991962, 0.00981573, 0.0096666, 0.00947376, 0.00925406, 0.00904133, 0.00876173, 0.00879045, 0.00890451");
                }
                fall_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00206968, 0.0020924, 0.00212329, 0.00215887, 0.00219245, 0.00221855, 0.00223611, 0.00224778, 0.00225474, 0.00225702", \
                            "0.00195184, 0.0019844, 0.00203073, 0.00208622, 0.00214102, 0.00218543, 0.00221635, 0.00223612, 0.00224783, 0.00225342", \
                            "0.0017952, 0.00183676, 0.00189839, 0.0019773, 0.00206026, 0.00213163, 0.00218351, 0.00221691, 0.00223683, 0.00224753", \
                            "0.00161428, 0.00165953, 0.0017305, 0.00182851, 0.00194185, 0.00204793, 0.00213005, 0.00218514, 0.00221865, 0.00223754", \
                            "0.00144391, 0.00148373, 0.00155058, 0.00165363, 0.00178636, 0.00192702, 0.00204723, 0.00213369, 0.00218861, 0.00222073", \
                            "0.00133289, 0.00136061, 0.00140994, 0.00149126, 0.00161694, 0.00177415, 0.00193018, 0.00205526, 0.0021408, 0.00219324", \
                            "0.00131681, 0.00132928, 0.00135397, 0.00140194, 0.0014869, 0.00162168, 0.00178888, 0.00194769, 0.00206969, 0.0021504", \
                            "0.00145835, 0.00145255, 0.00144764, 0.00145029, 0.00147572, 0.00154378, 0.00166878, 0.00182885, 0.0019783, 0.00209029", \
                            "0.00188599, 0.0018551, 0.00180912, 0.0017503, 0.00169115, 0.00165655, 0.00167543, 0.00176468, 0.00189772, 0.00202431", \
                            "0.00286664, 0.00279617, 0.00268635, 0.0025323, 0.00234398, 0.00215, 0.00199233, 0.00191205, 0.00192784, 0.00200605");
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
                    values ("0.0468655, 0.0502176, 0.0564093, 0.0678282, 0.0889056, 0.127934, 0.200455, 0.335538, 0.58746, 1.05757", \
                            "0.0497885, 0.0531788, 0.0594316, 0.0709335, 0.0921081, 0.131228, 0.20382, 0.33895, 0.590907, 1.06101", \
                            "0.0551241, 0.058545, 0.0648525, 0.0764457, 0.0977398, 0.136991, 0.209695, 0.344906, 0.596914, 1.06706", \
                            "0.0649391, 0.0683612, 0.0746846, 0.0863281, 0.107728, 0.147124, 0.21998, 0.355313, 0.607403, 1.0776", \
                            "0.0828821, 0.0862545, 0.09252, 0.104117, 0.125524, 0.165013, 0.238018, 0.373505, 0.62572, 1.096", \
                            "0.111946, 0.116204, 0.123623, 0.136028, 0.157268, 0.196681, 0.26975, 0.405369, 0.657728, 1.12811", \
                            "0.15241, 0.158185, 0.168221, 0.184987, 0.211659, 0.252768, 0.325637, 0.461247, 0.713706, 1.18422", \
                            "0.20858, 0.216493, 0.23024, 0.253161, 0.289521, 0.344361, 0.424133, 0.559401, 0.811727, 1.2823", \
                            "0.28687, 0.297631, 0.316407, 0.347803, 0.397676, 0.472685, 0.58055, 0.73184, 0.983583, 1.45382", \
                            "0.398066, 0.412451, 0.437641, 0.480084, 0.548047, 0.650893, 0.798687, 1.00374, 1.28502, 1.75427");
                }
                cell_fall ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0452345, 0.0486297, 0.0549135, 0.0665393, 0.0880826, 0.128098, 0.202626, 0.341625, 0.601005, 1.08513", \
                            "0.0474457, 0.0508797, 0.057222, 0.0689206, 0.0905382, 0.130623, 0.205202, 0.344232, 0.603634, 1.08778", \
                            "0.0511286, 0.054599, 0.0610024, 0.0727911, 0.0945129, 0.1347, 0.209359, 0.34844, 0.607875, 1.09203", \
                            "0.0574376, 0.0609346, 0.0673847, 0.0792569, 0.101103, 0.141424, 0.216202, 0.355371, 0.614858, 1.09904", \
                            "0.0673632, 0.0713325, 0.0784229, 0.0905269, 0.112511, 0.153013, 0.227967, 0.367276, 0.626855, 1.11109", \
                            "0.0804762, 0.0852386, 0.0935862, 0.107885, 0.132154, 0.173188, 0.248429, 0.38797, 0.647723, 1.13207", \
                            "0.0955274, 0.101835, 0.112734, 0.130873, 0.160019, 0.206781, 0.283967, 0.42397, 0.684046, 1.16861", \
                            "0.108963, 0.117551, 0.132329, 0.156707, 0.195102, 0.253405, 0.342337, 0.486387, 0.747187, 1.23223", \
                            "0.114817, 0.126573, 0.146761, 0.179956, 0.231887, 0.309505, 0.422263, 0.58892, 0.856604, 1.34279", \
                            "0.102925, 0.118854, 0.146212, 0.191214, 0.2616, 0.366458, 0.516883, 0.729104, 1.03773, 1.53433");
                }
                rise_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.041292, 0.045854, 0.0543672, 0.0702519, 0.0998896, 0.155177, 0.258322, 0.450742, 0.809822, 1.47995", \
                            "0.041293, 0.0458549, 0.0543674, 0.0702514, 0.0998896, 0.155179, 0.258319, 0.450756, 0.809834, 1.47994", \
                            "0.041296, 0.0458564, 0.0543697, 0.0702524, 0.0998896, 0.155179, 0.258321, 0.450749, 0.809818, 1.47996", \
                            "0.0412863, 0.0458605, 0.0543763, 0.0702553, 0.0998899, 0.155177, 0.258316, 0.450756, 0.809831, 1.47997", \
                            "0.0449787, 0.0488757, 0.0563882, 0.0710351, 0.0998997, 0.155179, 0.258322, 0.450743, 0.809834, 1.47996", \
                            "0.057792, 0.0608891, 0.067006, 0.0793707, 0.104514, 0.15588, 0.258314, 0.450744, 0.809834, 1.47991", \
                            "0.0796077, 0.0837863, 0.0910222, 0.103211, 0.123919, 0.167772, 0.260866, 0.450745, 0.809819, 1.47995", \
                            "0.111582, 0.117144, 0.126679, 0.142357, 0.167208, 0.205996, 0.284642, 0.45612, 0.809833, 1.47996", \
                            "0.1567, 0.164472, 0.177686, 0.1991, 0.232152, 0.281391, 0.354774, 0.498972, 0.81882, 1.47996", \
                            "0.218746, 0.229663, 0.248287, 0.278453, 0.324529, 0.391294, 0.485898, 0.622802, 0.892143, 1.49285");
                }
                fall_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0355289, 0.0399638, 0.0482368, 0.0636651, 0.0924381, 0.146109, 0.246256, 0.433164, 0.782023, 1.43325", \
                            "0.0355317, 0.0399658, 0.0482375, 0.0636654, 0.0924371, 0.146105, 0.246257, 0.433156, 0.782026, 1.43327", \
                            "0.0355549, 0.0399816, 0.0482461, 0.0636675, 0.0924382, 0.146109, 0.246256, 0.433156, 0.78202, 1.43325", \
                            "0.036253, 0.0404304, 0.0484397, 0.0637174, 0.0924404, 0.146107, 0.246255, 0.433169, 0.782035, 1.4332", \
                            "0.0406711, 0.0444598, 0.0517839, 0.065929, 0.0932338, 0.146115, 0.246258, 0.43317, 0.782044, 1.43323", \
                            "0.0502599, 0.0542306, 0.0615291, 0.0744186, 0.0991425, 0.148818, 0.246307, 0.433154, 0.782034, 1.43327", \
                            "0.0663648, 0.0707178, 0.0785148, 0.0923125, 0.116892, 0.161315, 0.252131, 0.433427, 0.782043, 1.43327", \
                            "0.0919236, 0.097117, 0.106282, 0.122026, 0.148657, 0.194255, 0.276186, 0.44393, 0.782416, 1.4332", \
                            "0.130504, 0.137024, 0.148434, 0.167728, 0.199352, 0.250481, 0.335382, 0.487116, 0.799888, 1.43354", \
                            "0.187642, 0.195973, 0.210569, 0.235218, 0.275043, 0.337247, 0.434126, 0.591761, 0.874149, 1.46097");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C";
                rise_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0120439, 0.0120616, 0.012087, 0.0121192, 0.012154, 0.0121877, 0.0122184, 0.012247, 0.0122729, 0.012298", \
                            "0.0119025, 0.0119302, 0.0119716, 0.0120253, 0.0120848, 0.0121414, 0.0121896, 0.0122298, 0.0122638, 0.0122908", \
                            "0.0117114, 0.0117477, 0.0118041, 0.0118821, 0.0119731, 0.0120631, 0.0121396, 0.0121997, 0.0122458, 0.0122799", \
                            "0.0114969, 0.0115353, 0.0115985, 0.0116928, 0.0118139, 0.0119427, 0.0120584, 0.0121493, 0.0122151, 0.0122637", \
                            "0.0113054, 0.0113382, 0.0113946, 0.011486, 0.0116177, 0.0117781, 0.0119359, 0.0120682, 0.0121663, 0.0122348", \
                            "0.0111968, 0.0112169, 0.0112539, 0.011313, 0.0114258, 0.0115866, 0.0117757, 0.011949, 0.0120886, 0.012186", \
                            "0.0111941, 0.0112019, 0.011218, 0.0112503, 0.0112962, 0.0114209, 0.0115971, 0.0117964, 0.0119765, 0.0121101", \
                            "0.0113543, 0.0113493, 0.0113431, 0.0113393, 0.0113481, 0.0113878, 0.0114708, 0.0116439, 0.0118351, 0.0120106", \
                            "0.0117955, 0.0117748, 0.0117411, 0.0116926, 0.0116336, 0.01158, 0.0115585, 0.0115803, 0.0117256, 0.0118908", \
                            "0.0127544, 0.0127117, 0.0126405, 0.0125309, 0.012379, 0.0121955, 0.0120106, 0.0118638, 0.0117661, 0.0118497");
                }
                fall_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00212613, 0.00214528, 0.00217169, 0.00220304, 0.00223396, 0.00225567, 0.00227015, 0.00228, 0.00228594, 0.00228733", \
                            "0.00202305, 0.00205123, 0.00209099, 0.0021391, 0.00218723, 0.00222597, 0.00225247, 0.00226956, 0.00227965, 0.0022842", \
                            "0.00188045, 0.00191767, 0.00197246, 0.0020419, 0.00211478, 0.00217758, 0.00222306, 0.00225237, 0.00226977, 0.00227896", \
                            "0.0017078, 0.00175035, 0.00181611, 0.00190548, 0.00200735, 0.00210214, 0.00217514, 0.00222387, 0.00225345, 0.00227003", \
                            "0.00152805, 0.00156875, 0.00163668, 0.00173525, 0.00185979, 0.00198919, 0.00209871, 0.00217671, 0.00222605, 0.00225469", \
                            "0.00138106, 0.00141376, 0.00146939, 0.00155635, 0.00168452, 0.00183763, 0.00198522, 0.00210194, 0.00218083, 0.00222884", \
                            "0.00128572, 0.00130861, 0.00134861, 0.00141583, 0.00151939, 0.00166659, 0.00183695, 0.00199286, 0.00211009, 0.00218667", \
                            "0.0012765, 0.00128855, 0.00131086, 0.00135087, 0.0014197, 0.00152954, 0.00168192, 0.00185648, 0.00201041, 0.00212292", \
                            "0.00144995, 0.00144477, 0.00143962, 0.00143997, 0.00145627, 0.00150334, 0.00159605, 0.00173599, 0.00189902, 0.00204067", \
                            "0.00206298, 0.0020237, 0.00196409, 0.00188672, 0.00180389, 0.00173777, 0.00171266, 0.0017481, 0.00184487, 0.00197423");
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
                    values ("0.052546, 0.0559949, 0.0623458, 0.0740038, 0.0953962, 0.134783, 0.207659, 0.343056, 0.595242, 1.06554", \
                            "0.0556406, 0.0591054, 0.0654806, 0.0771691, 0.0985971, 0.138017, 0.210918, 0.346332, 0.598529, 1.06884", \
                            "0.0612461, 0.0647315, 0.0711391, 0.0828761, 0.104359, 0.143837, 0.216785, 0.352234, 0.604451, 1.07477", \
                            "0.0713338, 0.0748311, 0.0812642, 0.0930444, 0.114594, 0.154144, 0.227166, 0.362669, 0.614926, 1.08527", \
                            "0.0894363, 0.0929167, 0.0993382, 0.11112, 0.132699, 0.172312, 0.245406, 0.380986, 0.633299, 1.10368", \
                            "0.120875, 0.124759, 0.131583, 0.143241, 0.164714, 0.204304, 0.277434, 0.413062, 0.665438, 1.13586", \
                            "0.165732, 0.170933, 0.180061, 0.195526, 0.220606, 0.260656, 0.333655, 0.46925, 0.721638, 1.1921", \
                            "0.228171, 0.23523, 0.247632, 0.26862, 0.302547, 0.354756, 0.432429, 0.56774, 0.81997, 1.29037", \
                            "0.315093, 0.324677, 0.341559, 0.370207, 0.416578, 0.487748, 0.591971, 0.740485, 0.992181, 1.46221", \
                            "0.437661, 0.450525, 0.473226, 0.511991, 0.575147, 0.672563, 0.815114, 1.01574, 1.29394, 1.76303");
                }
                cell_fall ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0479362, 0.0513172, 0.0575816, 0.0691843, 0.0907036, 0.130706, 0.205223, 0.344213, 0.603594, 1.08772", \
                            "0.0502224, 0.0536381, 0.0599548, 0.0716244, 0.093218, 0.133283, 0.207846, 0.346866, 0.606264, 1.09039", \
                            "0.0537684, 0.0572192, 0.0635937, 0.0753464, 0.0970315, 0.137188, 0.211825, 0.350895, 0.610321, 1.09448", \
                            "0.0593925, 0.0628639, 0.069279, 0.0811062, 0.102903, 0.143182, 0.217927, 0.357075, 0.616549, 1.10073", \
                            "0.0678599, 0.0715875, 0.0783447, 0.0903106, 0.112196, 0.152611, 0.227498, 0.366759, 0.626315, 1.11055", \
                            "0.0790665, 0.0832384, 0.0907365, 0.104028, 0.127391, 0.168249, 0.243319, 0.382753, 0.642436, 1.12675", \
                            "0.0929458, 0.0980954, 0.107135, 0.122649, 0.148965, 0.193666, 0.27046, 0.410169, 0.67007, 1.15454", \
                            "0.106015, 0.11298, 0.125043, 0.14516, 0.177531, 0.229244, 0.314066, 0.457648, 0.717976, 1.20273", \
                            "0.11145, 0.12116, 0.13789, 0.165511, 0.208984, 0.274798, 0.374538, 0.533748, 0.801076, 1.2865", \
                            "0.0972336, 0.110873, 0.134294, 0.172751, 0.232758, 0.322012, 0.450722, 0.639066, 0.935292, 1.43192");
                }
                rise_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0489278, 0.0534934, 0.0620032, 0.0778699, 0.107476, 0.162746, 0.265912, 0.458423, 0.817644, 1.4879", \
                            "0.0489268, 0.0534929, 0.0620029, 0.0778695, 0.107475, 0.162744, 0.265916, 0.458424, 0.817645, 1.48791", \
                            "0.0489215, 0.05349, 0.0620015, 0.0778692, 0.107476, 0.162746, 0.265907, 0.458433, 0.817638, 1.48795", \
                            "0.0488033, 0.0534199, 0.0619745, 0.0778642, 0.107474, 0.162745, 0.265915, 0.458438, 0.817648, 1.48792", \
                            "0.0507645, 0.0549465, 0.0628698, 0.0780663, 0.107458, 0.162743, 0.265911, 0.458434, 0.817655, 1.48789", \
                            "0.0610098, 0.064507, 0.0712566, 0.0845377, 0.110738, 0.163084, 0.26591, 0.458427, 0.817655, 1.48792", \
                            "0.0829896, 0.0870453, 0.0941203, 0.105995, 0.127759, 0.173371, 0.267878, 0.458437, 0.817654, 1.48791", \
                            "0.115405, 0.120733, 0.129948, 0.145278, 0.169848, 0.20907, 0.289926, 0.463141, 0.817654, 1.48795", \
                            "0.161754, 0.169119, 0.181748, 0.202498, 0.234923, 0.283815, 0.357431, 0.504312, 0.825964, 1.48793", \
                            "0.22576, 0.236124, 0.253927, 0.283025, 0.327992, 0.393951, 0.488202, 0.625409, 0.897733, 1.50024");
                }
                fall_transition ("del_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0355324, 0.0399662, 0.0482379, 0.0636655, 0.0924381, 0.146109, 0.246257, 0.433159, 0.782029, 1.43323", \
                            "0.0355348, 0.0399683, 0.0482387, 0.0636654, 0.0924381, 0.146109, 0.246256, 0.433165, 0.782027, 1.43324", \
                            "0.0355473, 0.0399761, 0.0482442, 0.0636668, 0.0924381, 0.146109, 0.246248, 0.433167, 0.78205, 1.43327", \
                            "0.0358199, 0.0401659, 0.0483365, 0.0636935, 0.0924388, 0.146109, 0.246253, 0.43317, 0.782014, 1.43322", \
                            "0.0385079, 0.0425822, 0.0503229, 0.0650211, 0.0929296, 0.146112, 0.246257, 0.43316, 0.78203, 1.43327", \
                            "0.044747, 0.048859, 0.0564959, 0.0705226, 0.0969162, 0.148125, 0.246388, 0.433155, 0.782047, 1.43327", \
                            "0.0567316, 0.0608822, 0.0685295, 0.0826075, 0.108612, 0.156806, 0.251038, 0.43369, 0.782031, 1.43327", \
                            "0.0782426, 0.0827819, 0.0909471, 0.105521, 0.131646, 0.17934, 0.268029, 0.442446, 0.782973, 1.43322", \
                            "0.113146, 0.11855, 0.128119, 0.144682, 0.172923, 0.221696, 0.309543, 0.473544, 0.798165, 1.43453", \
                            "0.168213, 0.174818, 0.186505, 0.206578, 0.239867, 0.294261, 0.385389, 0.547802, 0.852377, 1.45963");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B";
                rise_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.0143783, 0.0143844, 0.0143943, 0.0144093, 0.0144306, 0.0144595, 0.0144963, 0.0145413, 0.0145914, 0.0146408", \
                            "0.0142827, 0.0142929, 0.0143088, 0.0143315, 0.0143618, 0.0143992, 0.0144425, 0.0144915, 0.0145427, 0.0145958", \
                            "0.0141644, 0.0141796, 0.0142037, 0.0142386, 0.0142831, 0.0143348, 0.0143907, 0.0144483, 0.0145048, 0.0145597", \
                            "0.0140284, 0.0140472, 0.014078, 0.0141244, 0.0141864, 0.0142577, 0.014333, 0.0144049, 0.0144722, 0.0145344", \
                            "0.0138977, 0.0139161, 0.0139476, 0.0139981, 0.0140715, 0.014163, 0.0142596, 0.0143534, 0.0144358, 0.0145072", \
                            "0.0138169, 0.0138302, 0.0138539, 0.0138885, 0.0139581, 0.0140558, 0.0141725, 0.0142855, 0.0143883, 0.0144762", \
                            "0.0138159, 0.0138221, 0.013834, 0.0138572, 0.0139013, 0.0139665, 0.0140798, 0.0142081, 0.0143278, 0.0144342", \
                            "0.0139583, 0.0139554, 0.0139519, 0.01395, 0.0139567, 0.0139843, 0.0140299, 0.014142, 0.0142647, 0.0143773", \
                            "0.0143666, 0.0143512, 0.014326, 0.0142885, 0.0142412, 0.0141955, 0.0141692, 0.0141576, 0.0142415, 0.0143358", \
                            "0.015278, 0.0152447, 0.0151885, 0.0150992, 0.0149712, 0.0148112, 0.0146425, 0.0144968, 0.0143636, 0.0143865");
                }
                fall_power ("pwr_nand3_1") {
                    index_1 ("0.01, 0.0174497, 0.0304492, 0.0531329, 0.0927154, 0.161785, 0.282311, 0.492624, 0.859614, 1.5");
                    index_2 ("0.0005, 0.000933322, 0.00174218, 0.00325203, 0.00607038, 0.0113312, 0.0211514, 0.0394821, 0.0736991, 0.13757");
                    values ("0.00202855, 0.00204511, 0.00206776, 0.00209421, 0.00212108, 0.00214108, 0.00215446, 0.00216345, 0.00216881, 0.00217015", \
                            "0.00193724, 0.00196174, 0.00199648, 0.00203908, 0.00208249, 0.00211637, 0.00213965, 0.00215465, 0.00216361, 0.00216767", \
                            "0.0018087, 0.00184157, 0.00188979, 0.0019512, 0.00201587, 0.00207189, 0.00211259, 0.00213893, 0.00215457, 0.00216286", \
                            "0.00165224, 0.00169002, 0.00174843, 0.00182801, 0.00191885, 0.00200359, 0.00206912, 0.00211301, 0.00213974, 0.00215478", \
                            "0.00148847, 0.00152475, 0.00158573, 0.00167388, 0.00178553, 0.0019017, 0.00200006, 0.00207039, 0.00211499, 0.0021409", \
                            "0.00135118, 0.00138079, 0.00143119, 0.00151028, 0.00162569, 0.00176392, 0.00189713, 0.00200251, 0.00207396, 0.00211742", \
                            "0.00125261, 0.00127424, 0.00131178, 0.0013743, 0.00147163, 0.00160515, 0.0017606, 0.00190244, 0.00200918, 0.00207888", \
                            "0.00121747, 0.00123057, 0.00125418, 0.00129523, 0.00136326, 0.00146901, 0.00161217, 0.00177425, 0.00191636, 0.00201966", \
                            "0.00132044, 0.00132096, 0.00132387, 0.0013348, 0.00136249, 0.00141892, 0.00151638, 0.00165365, 0.00180904, 0.00194207", \
                            "0.0017886, 0.00176249, 0.00172333, 0.00167296, 0.00162136, 0.00158747, 0.00159032, 0.0016451, 0.00174907, 0.0018766");
                }
            }
        }
    }
}
