| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conformance error at 10 MHz, 40 to 200 mV peak, after gain normalisation at 100 mV peak, extracted core | at most 5 | 3.1 | % of reading | slow sample 2 | 0.5 | 3.1 | met on the schematic |
| untrimmed test-mode trip current at the 100 uA level, against the threshold current | at most 15 | 8.5 | % of threshold | slow sample 2 | 0.5 | 8.5 | met on the schematic |
| total supply current, VDDA at 3.3 V plus VDDD, 200 mV peak at 10 MHz | at most 4.5 | 2.6137 | mA | tt | 2.6137 | 2.6137 | met on the schematic |
| model against transistors, conformance error at 10 MHz and 200 mV peak, same corner | at most 1.5 | 0.87315 | % of reading | slow | 0.41872 | 0.87315 | met |
| model error at crest factor 3 | at most 5 | 5.6204 | % | fast | 3.9126 | 5.6204 | missed (stretch) |
| whole macro in test mode with the sequencer: wrong pass bits at threshold fractions 0.8 and 1.25 | at most 0 | 1 | bits | fast | 0 | 1 | missed on the schematic |
| self-checking sequencer testbench around the detector model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test, outputs with an unknown value | at most 0 | 0 |  | tt | 0 | 0 | met |
| stock OpenROAD flow, routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack at the slow Liberty corner, 5% derate | at least 0 | 0.306 | ns | tt | 0.306 | 0.306 | met |
| worst setup or hold slack at the fast Liberty corner, 5% derate | at least 0 | 0.1 | ns | tt | 0.1 | 0.1 | met |
| drift of VOUT across the transistor readings that the model is compared with | at most 0.2 | 0.0301 | %/us | fast | 0.00876 | 0.0301 | met |
| drift of VOUT across the window of the final 10 MHz acquisition reading; the 100 MHz one is in hf_drift | at most 0.2 |  | %/us |  |  |  | not measured |
| level shifter delay into 50 fF | at most 5 | 2.3612 | ns | slow | 1.931 | 2.3612 | met on the schematic |
| test level error, worst of 25, 50 and 100 uA | at most 1 | 0.89753 | % | tt, 3sigma of 10 samples | -0.065498 | 0.89753 | met on the schematic |
