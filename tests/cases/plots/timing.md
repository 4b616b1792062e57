## Timing

| Step | Minimum | Cycles |
|---|---|---|
| CLK high, write | 220 ns | 11 |
| CLK high, read | 420 ns | 21 |
| CLK low after a write | 120 ns | 6 |
| CLK low after a read (amplifier reset) | 300 ns | 15 |
| pins stable before CLK rises | 10 ns | 1 |
| pins held after CLK falls | 40 ns | 2 |
| channel inputs held after a write's CLK falls | 40 ns | 2 |
| ADC tracking starts after CLK rises | 20 ns | 1 |
| ADC holds before CLK falls | 20 ns | 1 |

Text after the table.
