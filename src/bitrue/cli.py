# bitrue command line

import importlib
import sys

# verbs in the order of the flow, each with the module whose main runs it
VERBS = {
    "solve": ("bitrue.layout.generate", "solve and draw one cell"),
    "lef": ("bitrue.layout.lef", "write the LEF abstract of one drawn cell"),
    "pins": ("bitrue.layout.pins", "count OpenROAD's access points on every pin of drawn cells"),
    "envelope": ("bitrue.layout.envelope", "measure the kit edge envelope"),
    "sizing": ("bitrue.timing.sizing", "pre-layout mismatch, spread and drive, or a sweep of finger sets"),
    "mismatch": ("bitrue.timing.mismatch", "the mismatch bench on the netlist and corner that signoff gives"),
    "compare": ("bitrue.timing.postlayout", "extracted cells beside their extracted kit cells"),
    "characterise": ("bitrue.timing.characterise", "simulate every arc of extracted cells on the kit's grid"),
    "liberty": ("bitrue.timing.liberty", "write one corner's Liberty file, or compare it with the kit's"),
    "verilog": ("bitrue.timing.verilog", "write the Verilog model of cells from the typical Liberty"),
    "libdiff": ("bitrue.timing.libdiff", "compare committed Liberty tables with an earlier commit's"),
    "check": ("bitrue.hardening.check", "the independent checker on drawn layouts"),
    "deck": ("bitrue.hardening.deck", "the hardening deck on drawn layouts"),
    "mixedrow": ("bitrue.hardening.mixedrow", "abut drawn cells with the kit's cells in a row"),
    "mutate": ("bitrue.hardening.mutate", "score both hardening judges on seeded single-shape mutants"),
    "spacing": ("bitrue.hardening.spacing", "node spacings of drawn cells"),
    "set": ("bitrue.single_event.study", "the single-event study of cells"),
    "set-report": ("bitrue.single_event.report", "the single-event report beside the kit counterparts"),
    "harder": ("bitrue.single_event.harder", "the cost of a doubled output stage"),
    "detector": ("bitrue.block.detector", "write the frame-word detector's Verilog"),
    "block": ("bitrue.block.flow", "the block's track file and flow checks"),
    "skew": ("bitrue.block.skew", "per-path skew of the routed frame-word detector"),
}


def usage():
    width = max(len(verb) for verb in VERBS)
    lines = ["usage: bitrue VERB [ARGUMENTS]", "", "verbs:"]
    lines += [f"  {verb:{width}s}  {text}" for verb, (_, text) in VERBS.items()]
    lines += ["", "bitrue VERB --help describes the arguments of one verb."]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv:
        print(usage(), file=sys.stderr)
        return 2
    verb, arguments = argv[0], argv[1:]
    if verb in ("-h", "--help"):
        print(usage())
        return 0
    if verb not in VERBS:
        print(f"bitrue: unknown verb {verb!r}\n\n{usage()}", file=sys.stderr)
        return 2
    module = importlib.import_module(VERBS[verb][0])
    return module.main(arguments)


if __name__ == "__main__":
    sys.exit(main())
