# Sizing of converter

| item | value |
|---|---|
| engine | Optuna TPE |
| seed | 1 |
| trials | 36, 0 failed |
| workers | 6 |
| parameters | w_int_sink, w_int_tail, w_iout, w_aload, w_pregulator |
| decks | dc_tt, step_tt, dc_slow_cold, step_slow_cold, dc_fast_hot, step_fast_hot |

Made by:

    python -m porcell.sizing blocks/converter/sizing/study.py --trials 36 --workers 6 --seed 1 --engine optuna --out blocks/converter/sizing

## Best trials

| | best | runner-up |
|---|---|---|
| trial | 33 | 32 |
| score | 1414.53 | 1532.52 |
| penalty | 1349.05 | 1467.87 |
| w_int_sink | 0.7 | 0.65 |
| w_int_tail | 1.7 | 1.65 |
| w_iout | 18.5 | 17.5 |
| w_aload | 14.5 | 12 |
| w_pregulator | 10 | 14 |
| dc_tt.vi_nonlinearity_lsb | 0.0265083 | 0.0265169 |
| dc_tt.supply_ua | 63.6391 | 63.1859 |
| dc_tt.i_sw_ua | 20 | 19.9999 |
| step_tt.excursion_mv | 167.01 | 168.778 |
| step_tt.charge_change_pct | 0.00387825 | 0.00405512 |
| dc_slow_cold.vi_nonlinearity_lsb | 0.00899811 | 0.00985113 |
| dc_slow_cold.supply_ua | 61.5597 | 61.4088 |
| dc_slow_cold.i_sw_ua | 18.2683 | 18.2682 |
| step_slow_cold.excursion_mv | 161.566 | 162.273 |
| step_slow_cold.charge_change_pct | -0.00231096 | -0.00231457 |
| dc_fast_hot.vi_nonlinearity_lsb | 0.152409 | 0.139034 |
| dc_fast_hot.supply_ua | 65.482 | 64.6524 |
| dc_fast_hot.i_sw_ua | 21.8805 | 21.8804 |
| step_fast_hot.excursion_mv | 208.634 | 213.223 |
| step_fast_hot.charge_change_pct | -0.0334905 | -0.0346787 |
