import argparse
import sys
from pathlib import Path

from athwart_sizer import paths, sizing_file
from athwart_sizer.checks import ceiling, decision, delay, kick, ladder, offset, ring, supply, trip, trip_runs
from athwart_sizer.checks.common import CheckError

def main(argv):
    if argv and argv[0] == "decision":
        return decision.main(argv[1:])

    parser = argparse.ArgumentParser(prog="python -m athwart_sizer.checks",
                                     description="Compare simulated comparator and sense figures with the sizer's "
                                                 "prediction.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("delay", help="decision delay per corner against prediction.delay_ns")
    command.add_argument("--spec", type=Path, default=paths.SPEC)
    command.add_argument("--sizing", type=Path, default=paths.SIZING)
    command.add_argument("--netlist", type=Path, default=delay.NETLIST)
    command.add_argument("--jobs", type=int, default=delay.JOBS, help="parallel ngspice runs, at most 3")
    command = commands.add_parser("offset", help="signoff's offset sigma against prediction.offset_sigma_mv")
    command.add_argument("report", nargs="?", type=Path, default=paths.SIGNOFF_REPORT)
    command.add_argument("--sizing", type=Path, default=paths.SIZING)
    command = commands.add_parser("supply", help="tt supply current at the steady clock and the tt ceiling "
                                                 "against prediction.supply_ua_*")
    command.add_argument("--spec", type=Path, default=paths.SPEC)
    command.add_argument("--sizing", type=Path, default=paths.SIZING)
    command.add_argument("--netlist", type=Path, default=delay.NETLIST)
    command.add_argument("--jobs", type=int, default=supply.SUPPLY_JOBS, help="parallel ngspice runs, at most 2")
    command = commands.add_parser("ladder", help="tt tap voltages at the specification's VOUT "
                                                 "against prediction.ladder.taps_v")
    command.add_argument("--spec", type=Path, default=paths.SPEC)
    command.add_argument("--sizing", type=Path, default=paths.SIZING)
    command.add_argument("--netlist", type=Path, default=paths.EXTRACTED / "ladder.spice")
    command = commands.add_parser("trip", help="signoff's trip point sigma against prediction.trip_sigma_mv")
    command.add_argument("report", nargs="?", type=Path, default=paths.SIGNOFF_REPORT)
    command.add_argument("--sizing", type=Path, default=paths.SIZING)
    sense_commands = {
        "kick": ("kick on VFB and time to follow a step of VOUT per corner against prediction.sense",
                 kick.KICK_JOBS, "parallel ngspice runs"),
        "ceiling": ("trip shift, kick and follow per corner with CLK at prediction.ring_clock.ceiling_mhz",
                    ceiling.CEILING_JOBS, "parallel corners"),
    }
    for name, (text, jobs, jobs_text) in sense_commands.items():
        command = commands.add_parser(name, help=text)
        command.add_argument("--spec", type=Path, default=paths.SPEC)
        command.add_argument("--sizing", type=Path, default=paths.SIZING)
        command.add_argument("--netlist", type=Path, default=paths.EXTRACTED / "sense.spice")
        command.add_argument("--trips", type=Path, default=trip_runs.SIGNOFF_TRIPS,
                             help="signoff's nominal trip runs, one folder per corner")
        command.add_argument("--jobs", type=int, default=jobs, help=f"{jobs_text}, at most {jobs}")
    ring_commands = {
        "ring": "ring rates, CLK high phase and stage delays per corner against prediction.ring_clock and the "
                "decision table",
        "ring-startup": "steady ring rate per corner against the least that the sizer's first estimate of start-up "
                        "allows",
    }
    for name, words in ring_commands.items():
        command = commands.add_parser(name, help=words)
        command.add_argument("--spec", type=Path, default=paths.SPEC)
        command.add_argument("--sizing", type=Path, default=paths.SIZING)
        command.add_argument("--netlist", type=Path, default=ring.NETLIST)
        command.add_argument("--decisions", type=Path, default=ring.DECISION, help="the comparator's decision table")
        command.add_argument("--jobs", type=int, default=ring.JOBS, help=f"parallel ngspice runs, at most {ring.JOBS}")
    options = parser.parse_args(argv)

    try:
        if options.command == "delay":
            rows, errors = delay.check_delay(options.spec, options.sizing, options.netlist, options.jobs)
            print(delay.delay_table(rows, errors))
            passed = not errors and all(row.passed for row in rows)
        elif options.command == "supply":
            rows, errors, clocks = supply.check_supply(options.spec, options.sizing, options.netlist, options.jobs)
            print(supply.supply_table(rows, errors, clocks))
            passed = not errors and all(row.passed for row in rows)
        elif options.command == "ladder":
            rows = ladder.check_ladder(options.spec, options.sizing, options.netlist)
            print(ladder.ladder_table(rows))
            passed = all(row.passed for row in rows)
        elif options.command == "trip":
            result = trip.check_trip(options.report, options.sizing)
            print(trip.trip_table(result))
            passed = result.passed
        elif options.command == "ring":
            rows, errors = ring.check_ring(options.spec, options.sizing, options.netlist, options.decisions,
                                           options.jobs)
            print(ring.ring_table(rows, errors))
            passed = not errors and all(row.passed for row in rows)
        elif options.command == "ring-startup":
            rows, errors = ring.check_ring(options.spec, options.sizing, options.netlist, options.decisions,
                                           options.jobs)
            print(ring.startup_table(rows, errors))
            passed = not errors and all(row.oscillates and row.startup_held for row in rows)
        elif options.command == "kick":
            rows, errors, predicted = kick.check_kick(options.spec, options.sizing, options.netlist, options.trips,
                                                      options.jobs)
            print(kick.kick_table(rows, errors, predicted))
            passed = not errors and all(row.passed for row in rows)
        elif options.command == "ceiling":
            rows, errors = ceiling.check_ceiling(options.spec, options.sizing, options.netlist, options.trips,
                                                 options.jobs)
            print(ceiling.ceiling_table(rows, errors))
            passed = not errors and bool(rows) and all(row.passed for row in rows)
        else:
            result = offset.check_offset(options.report, options.sizing)
            print(offset.offset_table(result))
            passed = result.passed
    except (CheckError, sizing_file.SizingError) as error:
        print(f"checks {options.command}: {error}", file=sys.stderr)
        return 1
    print(f"checks {options.command}: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1
