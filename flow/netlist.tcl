# The routed netlist for the transistor-level benches: 6_final.v without its physical-only cells
# (fill, tap and decap), but with the antenna diodes, whose pins the SPEF lists and whose junctions
# load their nets.
set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb

set removed [list]
foreach lib [[::ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set name [$master getName]
    if {[regexp {__(fill|tapvpwrvgnd|decap|fakediode)_} $name]} {
      lappend removed $name
    }
  }
}

write_verilog -remove_cells $removed $results/6_final_gates.v
puts "physical-only masters removed: [llength $removed]"
