| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ratio 0.75, Isc 1 mA: battery current into 4.2 V | at least 300 | 413.9 | uA | ff_hot | 413.9 | 422.1 | met |
| controller current from the 1.8 V supply and the battery dividers, pump excluded | at most 20 | 14.6 | uA | tt | 14.6 | 14.6 | met |
| charge-stop threshold over mismatch samples | at least 4.15, at most 4.25 | 4.235 | V | tt sample 2 | 4.204 | 4.235 | met |
| battery power over array power at ratio 0.75 (model) | at least 50 |  | % |  |  |  | not measured (stretch) |
