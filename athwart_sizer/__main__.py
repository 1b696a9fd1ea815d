import importlib
import sys

STEPS = {
    "spec": "athwart_sizer.spec",
    "characterise": "athwart_sizer.characterise",
    "size": "athwart_sizer.sizing",
    "views": "athwart_sizer.views",
    "benches": "athwart_sizer.benches",
    "devices": "athwart_sizer.devices",
    "layout": "athwart_sizer.layout",
    "checks": "athwart_sizer.checks.command",
}


def main(argv):
    if not argv or argv[0] not in STEPS:
        print("usage: python -m athwart_sizer {" + ",".join(STEPS) + "} [options]", file=sys.stderr)
        return 2
    module = importlib.import_module(STEPS[argv[0]])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
