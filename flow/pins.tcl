# legpll logic pin sides

proc bus {name width} {
  set bits {}
  for {set bit 0} {$bit < $width} {incr bit} {
    lappend bits "${name}\[$bit\]"
  }
  return $bits
}

# clock, register port and status face the PHY's logic
# The clock stays with the register port because the PHY writes that port on the same edge.
set_io_pin_constraint -region left:* -pin_names [concat clk rst_n pd we \
  [bus addr 4] [bus wdata 8] [bus rdata 8] lock lol cal_fail]

# analog controls, counter and detector face the analog blocks
set_io_pin_constraint -region right:* -pin_names [concat hold pre calen early late \
  [bus psel 2] [bus band 4] [bus trim 4] [bus nsel 2] [bus ldsel 2] [bus calq 11]]
