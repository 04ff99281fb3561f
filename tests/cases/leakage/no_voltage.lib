library ("small") {
    delay_model : "table_lookup";
    leakage_power_unit : "1nW";
    voltage_map("VPWR", 2.0000000000);
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        cell_leakage_power : 7.5000000000;
        leakage_power () {
            value : 90.000000000;
            when : "A";
        }
        pin ("A") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 500.00000000;
            when : "!CLK";
        }
        cell_leakage_power : 35.000000000;
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        cell_leakage_power : 4.0000000000;
    }
}
