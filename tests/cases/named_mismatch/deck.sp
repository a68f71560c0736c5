* one stage
xstage inp a b tail 0 vdd clk stage
