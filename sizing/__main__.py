"""Sizing study of the folding amplifier.

    python3 -m sizing run --trials N --seed S [--ranges plan] [--storage URL] [--corners a,b] [--jobs J]
    python3 -m sizing report [--study NAME ...] [--csv PATH]
                                                    the trials, the best point and the frontier, as JSON
    python3 -m sizing write --study NAME [--trial K] the chosen sizes into the schematics' size fields
    python3 -m sizing check --study NAME [--trial K] 30 mismatch samples of a trial at every corner
    python3 -m sizing wired OUT                      cells/folder.spice with the estimated wiring, for signoff -D
"""

import argparse
import json
import sys
from pathlib import Path

from . import design, report, study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", type=Path, default=study.DEFAULT_OUT, help="folder of the journal and the trials")
    parser.add_argument("--storage", help="an RDB URL of an existing database server, in place of the journal file")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run")
    run.add_argument("--trials", type=int, required=True)
    run.add_argument("--seed", type=int, required=True)
    run.add_argument("--ranges", default="plan", choices=sorted(design.RANGES))
    run.add_argument("--study")
    run.add_argument("--corners", default=",".join(study.score.CORNERS))
    run.add_argument("--jobs", type=int)
    run.add_argument("--no-first", action="store_true", help="do not start from the sizing in cells/")
    run.add_argument("--start", action="append", default=[], metavar="STUDY:TRIAL",
                     help="also start from a trial of an earlier study, or from the plan's steering point ('steering')")

    summary = commands.add_parser("report")
    summary.add_argument("--study", action="append")
    summary.add_argument("--csv", type=Path, help="also write every trial as CSV")

    write = commands.add_parser("write")
    write.add_argument("--study", required=True)
    write.add_argument("--trial", type=int, help="default: the best completed trial")

    sampled = commands.add_parser("check")
    sampled.add_argument("--study", required=True)
    sampled.add_argument("--trial", type=int, help="default: the best completed trial")
    sampled.add_argument("--corners", default=",".join(study.score.CORNERS))
    sampled.add_argument("--jobs", type=int)

    wired = commands.add_parser("wired")
    wired.add_argument("output", type=Path)

    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            corners = [corner for corner in args.corners.split(",") if corner]
            unknown = sorted(set(corners) - set(study.score.CORNERS))
            if unknown or not corners:
                raise design.DesignError(f"unknown corners {', '.join(unknown) or '(none given)'}")
            if args.trials < 1:
                raise design.DesignError(f"--trials {args.trials}: at least one trial")
            starts = [dict(design.FIRST, **design.STEERING) if start == "steering" else
                      report.point_of(args.out, args.storage, *start.rsplit(":", 1)) for start in args.start]
            result = study.run(args.trials, args.seed, args.out, args.study, args.storage, corners, args.jobs,
                               args.ranges, not args.no_first, starts)
            print(json.dumps(report.trial_table(result)[-args.trials:], indent=1))
        elif args.command == "report":
            found = report.summary(args.out, args.storage, args.study)
            if args.csv:
                args.csv.write_text(report.table_csv(found["table"]))
            print(json.dumps({key: value for key, value in found.items() if key != "table"}, indent=1))
        elif args.command == "write":
            for path in report.write_chosen(args.out, args.storage, args.study, args.trial):
                print(f"wrote {path}")
        elif args.command == "check":
            corners = [corner for corner in args.corners.split(",") if corner]
            print(json.dumps(report.check(args.out, args.storage, args.study, args.trial, corners, jobs=args.jobs), indent=1))
        elif args.command == "wired":
            text = design.wired((design.ROOT / "cells" / "folder.spice").read_text())
            args.output.parent.mkdir(parents=True, exist_ok=True)
            args.output.write_text(text)
            print(f"wrote {args.output}")
    except (design.DesignError, report.ReportError, study.evaluate.TrialError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
