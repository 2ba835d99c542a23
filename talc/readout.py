from talc import bench, measure, spice

POINTS_FF = (-200, -100, 0, 100, 200)
SETTLE = 130e-6
AVERAGE = 10 * bench.PERIOD
GATES = {"gate1": "xs1.g1", "gate2": "xs2.g2", "cross1": "xs1.xg"}
PHASE_POINT_FF = 100
PHASE_PERIODS = 10
PHASE_NODES = "v(xtalc.aoutp) v(xtalc.aoutn) v(snsp) v(snsn)"
PHASE_AC = f"""ac lin 1 {bench.CARRIER_HZ:.6g} {bench.CARRIER_HZ:.6g}
let chain = (v(xtalc.aoutp) - v(xtalc.aoutn)) / (v(snsp) - v(snsn))
let chain_deg = 180 / pi * cph(chain)
echo RESULT phase_ac $&chain_deg"""


def point_name(point):
    return f"out_{'m' if point < 0 else 'p'}{abs(point)}"


def averaged_output(name):
    """Deck lines for one transient whose differential output, averaged after settling, is echoed
    as RESULT name."""
    stop = SETTLE + AVERAGE
    return f"""tran 20n {stop:.6g} 0 20n
let out = v(outp) - v(outn)
meas tran {name} avg out from={SETTLE:.6g} to={stop:.6g}
echo RESULT {name} $&{name}"""


def transients(folder, code):
    """Five read-outs in one run; the stage gate swings are taken at +200 fF."""
    stop = SETTLE + AVERAGE
    steps = []
    for point in POINTS_FF:
        dcap = point * 1e-15
        steps.append(f"""alter CSP = {bench.SENSOR_F + dcap:.6g}
alter CSN = {bench.SENSOR_F - dcap:.6g}
{averaged_output(point_name(point))}""")
        if point == PHASE_POINT_FF:
            steps.append(f"wrdata phase_transient.txt {PHASE_NODES}")
    for label, path in GATES.items():
        node = bench.core_net(path)
        steps.append(f"""let {label} = v({node}p) - v({node}n)
meas tran {label}_top max {label} from={SETTLE:.6g} to={stop:.6g}
meas tran {label}_bottom min {label} from={SETTLE:.6g} to={stop:.6g}
echo RESULT {label}_top $&{label}_top
echo RESULT {label}_bottom $&{label}_bottom""")
    body = bench.circuit(0.0, code, bench.QTRIM_NOMINAL, "pulse")
    control = "set wr_singlescale\n" + "\n".join(steps)
    log = spice.run(bench.deck("readout", body, control), folder, "readout")
    expected = [point_name(point) for point in POINTS_FF]
    expected += [f"{g}_{end}" for g in GATES for end in ("top", "bottom")]
    return {name: bench.result(log, f"RESULT {name}") for name in expected}


def chain_phase(folder, code):
    """Phase of the stage-2 output against the sense nodes at the carrier, differential, at
    +100 fF: from the read-out transient over its last periods, and from an AC analysis at the
    same code with the carrier held high."""
    table = spice.read_table(folder / "phase_transient.txt", 5)
    time = table[:, 0]
    chain = table[:, 1] - table[:, 2]
    sense = table[:, 3] - table[:, 4]
    transient = measure.phase_deg(time, sense, chain, bench.CARRIER_HZ, PHASE_PERIODS)
    body = bench.circuit(PHASE_POINT_FF * 1e-15, code, bench.QTRIM_NOMINAL, "ac")
    log = spice.run(bench.deck("readout phase", body, PHASE_AC), folder, "phase_ac")
    return transient, bench.result(log, "RESULT phase_ac")


def readout(folder):
    vdd = bench.supply()
    responses = bench.sweep_codes(folder, vdd)
    code, _, _ = bench.search(responses)
    found = transients(folder, code)
    outputs = [found[point_name(point)] for point in POINTS_FF]

    lines = [f"best FTRIM code {code}, QTRIM {bench.QTRIM_NOMINAL}", "dcap_ff  out_mv"]
    lines += [f"{point:7d}  {1e3 * value:8.2f}" for point, value in zip(POINTS_FF, outputs)]
    (folder / "transfer.txt").write_text("\n".join(lines) + "\n")

    bench.emit("best_code", code)
    bench.emit("span_mv", 1e3 * (outputs[-1] - outputs[0]))
    bench.emit("linearity_pct", measure.linearity(POINTS_FF, outputs))
    for point, value in zip(POINTS_FF, outputs):
        bench.emit(f"{point_name(point)}_mv", 1e3 * value)
    for label in GATES:
        bench.emit(f"{label}_mv", 1e3 * (found[f"{label}_top"] - found[f"{label}_bottom"]) / 2)
    transient, ac = chain_phase(folder, code)
    bench.emit("phase_transient_deg", transient)
    bench.emit("phase_ac_deg", ac)
    bench.emit("phase_gap_deg", (transient - ac + 180) % 360 - 180)


if __name__ == "__main__":
    bench.main(readout)
