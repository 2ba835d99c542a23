from talc import bench, spice, waveform
from talc.bench import PERIOD

STOP = 10e-6
CODES = (0, 15)


def ring(folder):
    ratios = {}
    for code in CODES:
        table = spice.read_table(folder / f"ring_code{code}.txt", 2)
        ratios[code] = waveform.decay_ratio(table[:, 0], table[:, 1], STOP, PERIOD)
    for code, ratio in ratios.items():
        print(f"decay_code{code} = {ratio:.6g}")
    print(f"decay_ratio = {max(ratios.values()):.6g}")


if __name__ == "__main__":
    bench.main(ring)
