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
| trial | 48 | 33 |
| score | 7.35694 | 7.51894 |
| penalty | 0 | 0 |
| r2_l | 417.84 | 418.12 |
| rtop_l | 150 | 149.79 |
| tt.box_ppm | 6.73851 | 6.78033 |
| tt.margin_codes | 15 | 15 |
| tt.vref_v | 1.19902 | 1.19878 |
| tt.supply_ua | 14.1545 | 14.1552 |
| tt.centre_error_mv | -0.9813 | -1.22153 |
| slow_cold.box_ppm | 6.86629 | 6.90817 |
| slow_cold.margin_codes | 14 | 14 |
| slow_cold.vref_v | 1.19912 | 1.19888 |
| slow_cold.supply_ua | 12.0164 | 12.017 |
| slow_cold.centre_error_mv | 5.38122 | 5.13988 |
| fast_hot.box_ppm | 4.89676 | 4.8652 |
| fast_hot.margin_codes | 13 | 13 |
| fast_hot.vref_v | 1.20015 | 1.19991 |
| fast_hot.supply_ua | 16.6247 | 16.6257 |
| fast_hot.centre_error_mv | -4.85313 | -5.09266 |
