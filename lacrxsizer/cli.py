import argparse
import shlex
import sys

from lacrxsizer import devices, kits, mismatch, ngspice, receiver, requirements, size, tables


def parser():
    top = argparse.ArgumentParser(prog='lacrxsizer', description='Sizing tools for CMOS optical receivers.')
    commands = top.add_subparsers(dest='command', metavar='COMMAND', required=True)

    table = commands.add_parser('tables', help='sweep the kit\'s transistors and write gm/ID tables',
                                description='Sweep the kit\'s nfet and pfet at tt, ss and ff, each at '
                                            'every temperature of the limits file and up to its highest '
                                            'supply, in one ngspice run per corner, and write a .npz table '
                                            'with a JSON sidecar per corner.')
    table.add_argument('--kit', required=True, metavar='KIT',
                       help='kit name: ' + ', '.join(sorted(kits.KITS)))
    table.add_argument('--out', metavar='DIR', help='output folder (default build/tables/KIT)')
    table.add_argument('--plots', action='store_true',
                       help='also write PNGs of gm/ID, gm/gds and fT per corner and device')
    table.add_argument('--jobs', type=int, metavar='N',
                       help='corners simulated at once (default: the cores this process may use, at most 3)')
    table.add_argument('--limits', metavar='FILE',
                       help='limits file with the corners (default: the repository\'s signoff/KIT.limits.toml)')

    sizer = commands.add_parser('size', help='size one receiver channel from a requirements file',
                                description='Size the receiver channel of a requirements file from the kit\'s '
                                            'gm/ID tables, print every predicted figure with its equation and '
                                            'source, and write sizes.json and predictions.json.')
    sizer.add_argument('requirements', metavar='FILE', help='requirements file, for example examples/rx16.yaml')
    sizer.add_argument('--kit', required=True, metavar='KIT', help='kit name: ' + ', '.join(sorted(kits.KITS)))
    sizer.add_argument('--tables', metavar='DIR', help='tables folder (default build/tables/KIT)')
    sizer.add_argument('--out', metavar='DIR', help='output folder (default build/size/rx16-KIT)')
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    if arguments.command == 'tables':
        if arguments.jobs is not None and arguments.jobs < 1:
            print('lacrxsizer tables: error: --jobs must be at least 1', file=sys.stderr)
            return 2
        try:
            written = tables.build(arguments.kit, out=arguments.out, limits=arguments.limits,
                                   jobs=arguments.jobs, plots=arguments.plots,
                                   command=shlex.join(['lacrxsizer'] + list(argv)))
        except (tables.TableError, kits.KitError, ngspice.NgspiceError) as error:
            print(f'lacrxsizer tables: error: {error}', file=sys.stderr)
            return 1
        except OSError as error:
            print(f'lacrxsizer tables: error: {error.filename or ""}: {error.strerror}', file=sys.stderr)
            return 1
        for path in written:
            print(path)
    elif arguments.command == 'size':
        try:
            loaded = requirements.load(arguments.requirements)
            text, written = size.run(loaded, arguments.kit, tables=arguments.tables, out=arguments.out,
                                     command=shlex.join(['lacrxsizer'] + list(argv)))
        except (requirements.RequirementError, size.SizeError, kits.KitError, devices.DeviceError,
                receiver.CircuitError, mismatch.MismatchError) as error:
            print(f'lacrxsizer size: error: {error}', file=sys.stderr)
            print('lacrxsizer size: nothing written', file=sys.stderr)
            return 1
        except OSError as error:
            print(f'lacrxsizer size: error: {error.filename or ""}: {error.strerror}', file=sys.stderr)
            return 1
        sys.stdout.write(text)
        for path in written:
            print(path)
    return 0


if __name__ == '__main__':
    sys.exit(main())
