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

    python -m porcell.sizing blocks/bandgap/sizing/study.py --trials 60 --workers 6 --seed 1 --engine optuna --out blocks/bandgap/sizing

## Best trials

| | best | runner-up |
|---|---|---|
| trial | 55 | 43 |
| score | 8.02321 | 8.18894 |
| penalty | 0 | 0 |
| r2_l | 392.82 | 389.89 |
| rtop_l | 149.73 | 149.86 |
| tt.box_ppm | 6.41863 | 6.16187 |
| tt.margin_codes | 15 | 14 |
| tt.vref_v | 1.19896 | 1.20111 |
| tt.supply_ua | 16.4837 | 16.4918 |
| tt.centre_error_mv | -1.04183 | -2.54373 |
| slow_cold.box_ppm | 5.78825 | 6.91708 |
| slow_cold.margin_codes | 15 | 15 |
| slow_cold.vref_v | 1.20059 | 1.19924 |
| slow_cold.supply_ua | 13.887 | 13.8808 |
| slow_cold.centre_error_mv | 5.39586 | 3.8937 |
| fast_hot.box_ppm | 7.5023 | 5.83153 |
| fast_hot.margin_codes | 14 | 13 |
| fast_hot.vref_v | 1.19777 | 1.20062 |
| fast_hot.supply_ua | 19.0694 | 19.0814 |
| fast_hot.centre_error_mv | -4.99627 | -6.49783 |
