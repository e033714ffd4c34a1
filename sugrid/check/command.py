import pathlib

from . import cell


def pairs(folder):
    """(cell, GDS, sizes file) of every built cell under folder: gds/ with sizes/, and prim/."""
    folder = pathlib.Path(folder)
    found = []
    for layouts, sizes in ((folder / "gds", folder / "sizes"), (folder / "prim", folder / "prim")):
        stems = {path.stem for path in layouts.glob("*.gds")} | {path.stem for path in sizes.glob("*.json")}
        found += [(stem, layouts / f"{stem}.gds", sizes / f"{stem}.json") for stem in sorted(stems)]
    return found


def default_sizes(gds):
    gds = pathlib.Path(gds)
    for candidate in (gds.with_suffix(".json"), gds.parent.parent / "sizes" / f"{gds.stem}.json"):
        if candidate.is_file():
            return candidate
    return gds.with_suffix(".json")


def run(args):
    """Prints one line for each check and item; returns 1 if any failed or nothing was checked."""
    if args.all is not None and args.gds:
        print("FAIL  -  input  -  name a GDS file or --all, not both")
        return 1
    if args.all is not None:
        plans = [(gds, sizes) for _, gds, sizes in pairs(args.all)]
        if not plans:
            print(f"FAIL  -  input  -  no built cells under {args.all} (gds/*.gds, sizes/*.json, prim/*.gds)")
            return 1
    elif args.gds:
        plans = [(args.gds, args.sizes or default_sizes(args.gds))]
    else:
        print("FAIL  -  input  -  name a GDS file, or --all FOLDER")
        return 1
    failed = 0
    for gds, sizes in plans:
        for result in cell.check(gds, sizes):
            print(result.line())
            failed += not result.passed
    print(f"{failed} failed" if failed else "every layout check passed")
    return 1 if failed else 0
