* two stages share one subcircuit
xone inp a b tail 0 vdd clk stage
xtwo inp a2 b2 tail2 0 vdd clk stage
