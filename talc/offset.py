from talc import bench, spice
from talc.readout import averaged_output


def offset(folder):
    """Demodulated output at zero capacitance change, at the best trim code of this sample."""
    vdd = bench.supply()
    code, _, _ = bench.search(bench.sweep_codes(folder, vdd))
    control = f"save outp outn\n{averaged_output('offset')}"
    body = bench.circuit(0.0, code, bench.QTRIM_NOMINAL, "pulse")
    log = spice.run(bench.deck("offset", body, control), folder, "offset")
    bench.emit("best_code", code)
    bench.emit("offset_mv", 1e3 * bench.result(log, "RESULT offset"))


if __name__ == "__main__":
    bench.main(offset)
