<!-- Written by tools/write_datasheet.py (make datasheet). Rerun it, do not edit. -->

# violet-chop datasheet

An amplifier of the case.

Every figure below comes from the run of the case, unless it names a record.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply and ground |

The sequencer's inputs are clk and rst_n.

## Characteristics

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View |
|---|---|---|---|---|---|---|---|
| Supply current[^1] | vdda 3.3 V, whole chop periods, tt only |  | 217.4 |  | uA | at most 500 | schematic |
| Start-up time, gain 64[^2] | 10 us supply ramp, output to 1% of final, over 5 corners | 29.27 | 32.52 | 32.52 | us | at most 150 | schematic |

## Unmet, stretch and open figures

- Chop ripple at the output, gain 64 (ripple): 178.8 mVpp at tt sample 3, against at most 100 mVpp (stretch row).
