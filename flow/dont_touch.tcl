# clock gate and port nets
# gclk is left free because the clock tree is built on it.
set_dont_touch [get_cells clock_gate]
foreach port [concat [all_inputs] [all_outputs]] {
  set name [get_full_name $port]
  if {$name ne "gclk"} {
    set_dont_touch [get_nets $name]
  }
}
