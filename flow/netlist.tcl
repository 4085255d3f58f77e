# Jerlo sequencer netlist with supplies

# Write the routed block without its physical-only cells
read_db $::env(JERLO_RESULTS)/6_final.odb
set physical {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        set name [$master getName]
        if {[string match sg13g2_fill_* $name] || [string match sg13g2_decap_* $name]} {
            lappend physical $name
        }
    }
}
write_verilog -include_pwr_gnd -remove_cells $physical $::env(JERLO_NETLIST)

# Write the same block without supplies for co-simulation on the kit's Verilog cells
write_verilog -remove_cells $physical $::env(JERLO_GATES)
