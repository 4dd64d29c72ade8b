import sys

from gomrail import model, model_bench

sys.exit(model.main(bench=model_bench.bench))
