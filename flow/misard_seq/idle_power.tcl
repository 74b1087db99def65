# Routed sequencer idle power

foreach name {POWER_LIBERTY POWER_ODB POWER_SDC POWER_SPEF POWER_VCD POWER_SCOPE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "idle_power: $name is not set"
    exit 1
  }
}

# Load the routed design at one corner
puts "idle_power: liberty [file normalize $::env(POWER_LIBERTY)]"
read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_ODB)
read_sdc $::env(POWER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(POWER_SPEF)

# Annotate the idle activity
puts "idle_power: reading $::env(POWER_VCD) under $::env(POWER_SCOPE)"
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

# Report annotation, then power
puts "idle_power: annotation"
report_activity_annotation -report_unannotated
puts "idle_power: power"
report_power -digits 6
puts "idle_power: done"
