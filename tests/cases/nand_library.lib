/* ==========================================================================
   nand_library.lib  inverter and NAND cells for the mapping tests
   ==========================================================================
   This is a test input written by the project, not a kit file, and the
   nokit prefix names no process kit. ABC refuses a library with fewer than
   three cell classes, so a buffer is included, and its large area keeps the
   mapper from placing it. */

library (nokit_nand) {
    delay_model             : table_lookup;
    time_unit               : "1ns";
    voltage_unit            : "1V";
    current_unit            : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit      : "1nW";
    capacitive_load_unit (1, pf);
    nom_process             : 1.0;
    nom_temperature         : 25.0;
    nom_voltage             : 1.8;

    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.05");
    }

    cell (nokit_inv) {
        area : 3.75;
        pin (A) {
            direction   : input;
            capacitance : 0.0024;
        }
        pin (Y) {
            direction : output;
            function  : "!A";
            timing () {
                related_pin  : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2)       { values ("0.020, 0.210", "0.060, 0.260"); }
                cell_fall (delay_2x2)       { values ("0.015, 0.120", "0.050, 0.170"); }
                rise_transition (delay_2x2) { values ("0.020, 0.350", "0.090, 0.380"); }
                fall_transition (delay_2x2) { values ("0.012, 0.180", "0.070, 0.210"); }
            }
        }
    }

    cell (nokit_nand2) {
        area : 5.00;
        pin (A) {
            direction   : input;
            capacitance : 0.0024;
        }
        pin (B) {
            direction   : input;
            capacitance : 0.0025;
        }
        pin (Y) {
            direction : output;
            function  : "!(A&B)";
            timing () {
                related_pin  : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2)       { values ("0.025, 0.230", "0.070, 0.280"); }
                cell_fall (delay_2x2)       { values ("0.022, 0.190", "0.065, 0.240"); }
                rise_transition (delay_2x2) { values ("0.025, 0.370", "0.100, 0.400"); }
                fall_transition (delay_2x2) { values ("0.020, 0.300", "0.090, 0.330"); }
            }
            timing () {
                related_pin  : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2)       { values ("0.027, 0.232", "0.072, 0.282"); }
                cell_fall (delay_2x2)       { values ("0.025, 0.195", "0.068, 0.245"); }
                rise_transition (delay_2x2) { values ("0.025, 0.370", "0.100, 0.400"); }
                fall_transition (delay_2x2) { values ("0.020, 0.300", "0.090, 0.330"); }
            }
        }
    }

    cell (nokit_buf) {
        area : 100.00;
        pin (A) {
            direction   : input;
            capacitance : 0.0024;
        }
        pin (Y) {
            direction : output;
            function  : "A";
            timing () {
                related_pin  : "A";
                timing_sense : positive_unate;
                cell_rise (delay_2x2)       { values ("0.060, 0.250", "0.110, 0.300"); }
                cell_fall (delay_2x2)       { values ("0.055, 0.160", "0.100, 0.210"); }
                rise_transition (delay_2x2) { values ("0.020, 0.350", "0.090, 0.380"); }
                fall_transition (delay_2x2) { values ("0.012, 0.180", "0.070, 0.210"); }
            }
        }
    }
}
