from pathlib import Path

from .sizes import FIELDS, fmt, read_sizes


def register(sub):
    parser = sub.add_parser("export", help="write the accepted sizes as a Tcl dict for xschem and Magic")
    parser.add_argument("sizes", help="accepted sizes, design/sizes/rxmix.toml")
    parser.add_argument("-o", "--output", default="build/sizes/rxmix.tcl")


def tcl_text(sizes, source):
    lines = [f"# written by ascsize export from {source}", "set sizes [dict create]"]
    for name, entry in sizes.items():
        values = " ".join(f"{key} {fmt(entry[key])}" for key in FIELDS[entry["kind"]])
        lines.append(f"dict set sizes {name} {{kind {entry['kind']} {values}}}")
    return "\n".join(lines) + "\n"


def run(args):
    sizes = read_sizes(args.sizes)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(tcl_text(sizes, args.sizes))
    print(f"ascsize export: {len(sizes)} devices to {output}")
