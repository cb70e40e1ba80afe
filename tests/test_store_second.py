from simulate import corner, deck, ngspice, value

from jamloom.analysis import store

# write strobe short enough that the lag is large and easy to read
STROBE = 6e-9


def test_lag_against_ngspice_own_measure(tmp_path):
    # ngspice's own measure at the same instant, 1 us after the write strobe's fall
    at = 5e-6 + 1e-6 + STROBE + 5e-9 + 1e-6
    measures = [f"meas tran {case}_{part} find v(pix_{case}_{part}) at={at}" for case in ("up", "down") for part in ("lag", "ref")]
    text = deck("store", corner("tt"), tstrobe=STROBE).replace("wrdata store.txt", "\n".join(measures) + "\nwrdata store.txt")
    printed = ngspice(tmp_path, text)
    worst, cases = store.measure(tmp_path / "store.txt")

    for case in ("up", "down"):
        second = 1e3 * abs(value(printed, f"{case}_lag") - value(printed, f"{case}_ref"))
        assert second > 1.0, f"the {case} lag is too small to compare: {second} mV"
        assert abs(cases[case] - second) < 0.02 * second, f"{case}: ours {cases[case]:.4g} mV, ngspice {second:.4g} mV"
    assert worst == max(cases.values())
