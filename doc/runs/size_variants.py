import argparse
import sys

from lacrxsizer import requirements, size

FIGURES = ('I_threshold', 'I_TH', 'x_balance', 'latency', 'PWD', 't_buffer', 'tau_x', 'A_1', 'A_2', 'A_3')


def main(argv=None):
    parser = argparse.ArgumentParser(description='Figures of a requirements file at the five named conditions, '
                                                 'without the requirement checks.')
    parser.add_argument('requirements')
    parser.add_argument('--kit', default='sky130A')
    arguments = parser.parse_args(argv)
    sizer = size.Sizer(requirements.load(arguments.requirements), arguments.kit)
    sizer.run()
    for step in sizer.log:
        print(step)
    prediction = size.Prediction(sizer)
    size.detector_figures(prediction)
    for label, condition in prediction.named():
        try:
            prediction.condition(condition)
        except size.SizeError as error:
            print(f'{label}: {error}')
            continue
        row = {name: prediction.rows[name][condition.key].value for name in FIGURES}
        supply = max(prediction.rows['I_dd,low'][condition.key].value, prediction.rows['I_dd,high'][condition.key].value)
        print(f'{label}: threshold {row["I_threshold"] * 1e6:.2f} uA, I_TH {row["I_TH"] * 1e6:.2f} uA, '
              f'x offset {row["x_balance"] * 1e3:+.0f} mV, latency {row["latency"] * 1e9:.2f} ns, '
              f'PWD {row["PWD"]:.1f} %, buffer {row["t_buffer"] * 1e12:.0f} ps, tau_x {row["tau_x"] * 1e12:.0f} ps, '
              f'supply {supply * 1e3:.3f} mA, gains {row["A_1"]:.2f} {row["A_2"]:.2f} {row["A_3"]:.2f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
