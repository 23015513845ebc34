"""The output width and the length of an sg13_hv_nmos 1:2 mirror, at tt and at slow_cold."""

from pathlib import Path

from porcell.sizing import Deck, Limit, Parameter, Study, kit_models

HERE = Path(__file__).resolve().parent
FIGURES = ("ratio_error_pct", "vgs_v")


def worst_error(figures):
    return max(abs(values["ratio_error_pct"]) for values in figures.values())


study = Study(
    name="mirror",
    parameters=(Parameter("w_out_um", 2.0, 8.0, step=0.01), Parameter("l_um", 0.5, 4.0, log=True)),
    decks=(Deck("tt", HERE / "mirror.sp", FIGURES, kit_models("tt") + (".temp 27",)),
           Deck("slow_cold", HERE / "mirror.sp", FIGURES, kit_models("ss", "wcs", "wcs", "wcs") + (".temp 0",),
                {"vdd": 3.0})),
    objective=worst_error,
    # A volt of gate drive above the bound costs as much as ten percent of ratio error.
    limits=(Limit("vgs_v", high=1.2, weight=10.0),),
)
