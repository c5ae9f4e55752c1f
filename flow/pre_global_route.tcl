# PIN ACCESS
# Pin access runs before global routing and again in detailed routing, and takes minutes on
# this block. One access point for each pin, against the router's default, more than halves it.
# detailed_route gets the same option through DETAILED_ROUTE_ARGS.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}

# ANTENNAS
# An antenna found after detailed routing gets a diode and a whole second detailed routing, about
# 130 CPU-s here, so global routing repairs with a margin on the ratios.
rename repair_antennas stock_repair_antennas
proc repair_antennas {args} {
  stock_repair_antennas -ratio_margin 20 {*}$args
}
