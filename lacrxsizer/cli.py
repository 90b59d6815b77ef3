import argparse
import shlex
import sys

from lacrxsizer import devices, emit, kits, mismatch, ngspice, receiver, requirements, size, tables, verify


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
    sizer.add_argument('--keep-unmet', action='store_true',
                       help='go on past a missed requirement with the best value reached, write both files '
                            'with the misses listed in them, and exit 0')

    emitter = commands.add_parser('emit', help='write the schematics, symbols, benches and sizes of a sized channel',
                                  description='Write the xschem schematics of rx_frontend and rx_channel with the '
                                              'kit\'s device symbols, their symbols, the benches that signoff and '
                                              'verify run, sizes.json for the layout generator, and the predictions '
                                              'that verify compares.')
    emitter.add_argument('--xschem', required=True, metavar='DIR', help='output folder')
    emitter.add_argument('--kit', required=True, metavar='KIT', help='kit name: ' + ', '.join(sorted(kits.KITS)))
    emitter.add_argument('--sizes', metavar='DIR', help='folder that size wrote (default build/size/rx16-KIT)')

    verifier = commands.add_parser('verify', help='simulate an emitted channel and compare every prediction',
                                   description='Netlist the emitted schematics, run the benches at tt, ss, ff, sf '
                                               'and fs at 27 C, at ss, -40 C, lowest supply and at ff, 85 C, '
                                               'highest supply, and the mismatch samples at tt, then print '
                                               'prediction against simulation with the ratio and the misses '
                                               '(a ratio outside 1/1.5 to 1.5, or a figure that cannot be measured).')
    verifier.add_argument('folder', metavar='DIR', help='folder that emit wrote')
    verifier.add_argument('--mc', type=int, default=40, metavar='N', help='mismatch samples at tt (default 40)')
    verifier.add_argument('--quick', action='store_true', help='tt only')
    verifier.add_argument('--jobs', type=int, metavar='N', help='ngspice runs at once (default: the cores this '
                                                                'process may use)')
    verifier.add_argument('--work', metavar='DIR', help='run folder (default build/verify/NAME), emptied first')
    verifier.add_argument('--listed', metavar='FILE', help='pass when the misses are exactly the miss:verify: rows '
                                                          'of this pending list for the conditions run')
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
            text, written, misses = size.run(loaded, arguments.kit, tables=arguments.tables, out=arguments.out,
                                             command=shlex.join(['lacrxsizer'] + list(argv)),
                                             keep=arguments.keep_unmet)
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
        if misses:
            print(f'lacrxsizer size: {size.REQUIREMENT.strip(": ")} ({len(misses)}), as the files above list '
                  'for --keep-unmet:', file=sys.stderr)
            for miss in misses:
                print(f'  {miss}', file=sys.stderr)
    elif arguments.command == 'emit':
        try:
            written, notes = emit.main(arguments)
        except (emit.EmitError, kits.KitError) as error:
            print(f'lacrxsizer emit: error: {error}', file=sys.stderr)
            return 1
        except OSError as error:
            print(f'lacrxsizer emit: error: {error.filename or ""}: {error.strerror}', file=sys.stderr)
            return 1
        for path in written:
            print(path)
        for note in notes:
            print(note, file=sys.stderr)
    elif arguments.command == 'verify':
        if arguments.jobs is not None and arguments.jobs < 1:
            print('lacrxsizer verify: error: --jobs must be at least 1', file=sys.stderr)
            return 2
        try:
            lines, code = verify.run(arguments.folder, samples=arguments.mc, quick=arguments.quick,
                                     jobs=arguments.jobs, work=arguments.work, pending=arguments.listed)
        except (verify.VerifyError, kits.KitError) as error:
            print(f'lacrxsizer verify: error: {error}', file=sys.stderr)
            return 2
        except OSError as error:
            print(f'lacrxsizer verify: error: {error.filename or ""}: {error.strerror}', file=sys.stderr)
            return 2
        print('\n'.join(lines))
        return code
    return 0


if __name__ == '__main__':
    sys.exit(main())
