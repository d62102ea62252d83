"""Extra arguments of one run, from the block's own code (flow/block_<block>.py bench_args):
sizes read from the netlist, or values taken from the results of the run it needs (the trim
code, the linearity grid). A block without such a function gets none.
   python3 flow/bench_args.py BLOCK BENCH CORNER DUT NEEDS_RESULTS|-   -> KEY=value ... on stdout"""
import importlib
import sys

block, bench, corner, dut, needs = sys.argv[1:6]
mod = importlib.import_module(f"block_{block}")
if hasattr(mod, "bench_args"):
    print(" ".join(mod.bench_args(bench, corner, dut, None if needs == "-" else needs)))
