# Antenna check of the routed design

read_db $::env(CTRL_ODB)
puts "antenna_nets [check_antennas]"
