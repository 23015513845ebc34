# Sizing of bandgap

| item | value |
|---|---|
| engine | Optuna TPE |
| seed | 1 |
| trials | 60, 0 failed |
| workers | 6 |
| parameters | r2_l, rtop_l |
| decks | tt, slow_cold, fast_hot |

Made by:

    python -m porcell.sizing sizing/bandgap/study.py --trials 60 --workers 6 --seed 1 --engine optuna --out sizing/bandgap

## Best trials

| | best | runner-up |
|---|---|---|
| trial | 55 | 26 |
| score | 6.86971 | 8.54857 |
| penalty | 0 | 0 |
| r2_l | 392.07 | 387.17 |
| rtop_l | 150.02 | 150.75 |
| tt.box_ppm | 5.79081 | 5.50048 |
| tt.margin_codes | 15 | 14 |
| tt.vref_v | 1.19958 | 1.20172 |
| tt.supply_ua | 14.1567 | 14.1599 |
| tt.centre_error_mv | -0.417072 | -1.93638 |
| slow_cold.box_ppm | 5.99979 | 7.58038 |
| slow_cold.margin_codes | 15 | 15 |
| slow_cold.vref_v | 1.20112 | 1.19982 |
| slow_cold.supply_ua | 12.0241 | 12.0137 |
| slow_cold.centre_error_mv | 5.94276 | 4.42614 |
| fast_hot.box_ppm | 6.66118 | 5.27973 |
| fast_hot.margin_codes | 14 | 13 |
| fast_hot.vref_v | 1.1986 | 1.20127 |
| fast_hot.supply_ua | 16.6173 | 16.6223 |
| fast_hot.centre_error_mv | -4.28711 | -5.80794 |
