library ("small") {
    delay_model : "table_lookup";
    leakage_power_unit : "1pW";
    nom_voltage : 2.0000000000;
    voltage_map("VPWR", 2.0000000000);
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        cell_leakage_power : 7500.0000000;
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
        cell_leakage_power : 35000.000000;
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        cell_leakage_power : 4000.0000000;
    }
}
