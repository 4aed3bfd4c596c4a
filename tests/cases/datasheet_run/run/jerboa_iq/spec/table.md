| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| I/Q differential swing at the mixer gates, whole analog circuit | at least 800 | 980 | mV | ss_hot | 980 | 1100 | met on the schematic |
| Full output swing after enable, whole circuit with the logic, short window | at most 20 | 5.5 | ns | tt | 4 | 5.5 | met on the schematic |
| Code final after reset release, model with the real logic, 32-cycle window | at most 4 |  | us |  |  |  | not measured |
| Spur from 10 mV at 1 MHz on the 3.3 V input, model of regulator rejection and pushing | at most -20 | -27.5 | dBc | ss_hot | -32 | -27.5 | met on the schematic |
| supply_spur_stretch | at most -30 | -27.5 | dBc | ss_hot | -32 | -27.5 | missed on the schematic (stretch) |
| Phase noise at 1 MHz offset, model estimate from ISF and .noise | at most -84 | -88.66 | dBc/Hz | tt | -88.66 | -88.66 | met on the schematic |
| Failed checks of the cocotb bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
