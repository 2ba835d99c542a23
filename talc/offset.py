from talc import bench, spice
from talc.readout import AVERAGE, SETTLE


def offset(folder):
    """Demodulated output at zero capacitance change, at the best trim code of this sample."""
    vdd = bench.supply()
    code, _, _ = bench.search(bench.sweep_codes(folder, vdd))
    stop = SETTLE + AVERAGE
    control = f"""save outp outn
tran 20n {stop:.6g} 0 20n
let out = v(outp) - v(outn)
meas tran offset avg out from={SETTLE:.6g} to={stop:.6g}
echo RESULT $&offset"""
    body = bench.circuit(0.0, code, bench.QTRIM_NOMINAL, "pulse")
    log = spice.run(bench.deck("offset", body, control), folder, "offset")
    bench.emit("best_code", code)
    bench.emit("offset_mv", 1e3 * bench.result(log, "RESULT"))


if __name__ == "__main__":
    bench.main(offset)
