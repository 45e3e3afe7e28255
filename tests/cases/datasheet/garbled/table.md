| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lower of VBEH and VBEL | at least 0.2 | 0.24 | V | ss_hot temp=125 | 0.24 | 0.37 | met |
| higher of VBEH and VBEL | at most 0.5 | 0.445 | V | ss_cold temp=-40 | 0.36 | 0.445 | met |
| bitstream mean minus V_S/V_REF | at least -0.03, at most 0.03 | -0.0052 |  | tt | -0.0052 | -0.0052 | met |
| bitstream mean minus V_S/V_REF | at least -0.03, at most 0.03 | -0.0088 |  | ss_hot | -0.0088 | 0.0047 | met |
| common-mode drift \| over 50 ms | at least -40, at most 40 | 38 | mV | ss_hot temp=125 | -35 | 38 | met |
| offset before chopping, reported | no limit | -289 | uV | tt sample 1 | -289 | 274 | measured (stretch) |
| self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
