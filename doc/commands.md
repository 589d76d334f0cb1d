# Commands

On a fresh machine of this kind, two commands do all the set-up and the checks:

```
bash .ci/run   # system packages, then make test
make test      # .venv, the unit tests, then signoff run signoff/pll.toml
```

The last line of `signoff run` is the verdict. Other targets, each of which sets up `.venv` first:

| Target | Runs |
|---|---|
| `make signoff` | signoff run signoff/pll.toml alone |
| `make lock` | the loop bench at tt, and doc/lock_tt.png |
| `make lock-fine` | the loop bench at tt with 1 ps steps, on the cells of the last `make lock`, in build/signoff/lock-fine |
| `make noise` | the model bench at ss, and doc/noise_ss.png |
| `make tuning` | the vco bench at tt, ss and ff, and doc/tuning.png |
| `make startup` | the preset settling of bias and filter at ss |
| `make flow` | the flow bench's run and figures, in build/flow/run |
| `make layout` | the flow again in build/flow/layout, its GDS, and doc/pll_ctrl_layout.png |
| `make wires` | every bench with corners again at 0.3 fF of wire load, and doc/wire_study.rst against the last `make signoff` |
| `make crossings` | the vco, div, startup and model benches at the crossings of the specification's ranges, and doc/crossings.rst |
| `make bandwidth` | one run set of the bandwidth table: the model bench at the corners and three conditions inside the ranges, the drift bench and the core mismatch bench; `python -m benches.bandwidth_table LABEL=FOLDER ... --write doc/model.md` writes the table over one or more sets |
| `make zero-seed` | coremc's seed path at tt with no mismatch draw, held to the model bench's own figures |
| `make ripple-sweep` | the loop bench with RIPPLE_HZ of 5 mVpp supply ripple (default 2 MHz, the model's worst) at RIPPLE_CORNER (default ss), on the cells of a loop bench run there, in build/signoff/ripple |
| `make ringnoise` | the ring's white phase noise at 1 MHz from eight seeded transient runs with device noise at each of `CORNERS` (tt by default), beside the model's, on the cells and lock point of a model bench run (`RINGNOISE_MODEL`, run first where it is missing), in build/signoff/ringnoise/check/CORNER/command.log; RINGNOISE_FLAGS passes `--runs`, `--cycles` or `--without-switches` |
| `make divider-study` | the div bench at tt, ss and ff with 2 fF more on each of the first divider's coupled clock nets (`--at cdivclk=2f`) and at the product's 0, and on the cells of the latter the divider with its tap held at every trim_p and its division ranges with the loads modulated and tied to vb_p, in build/divider with build/divider/table.rst (2 runs at once) |
| `make datasheet` | the tables of doc/datasheet.rst and the results table of the [README](../README.md), from the last `make signoff` and `make wires` |

One bench runs alone with `signoff sim signoff/pll.toml BENCH --corner tt`. The RTL must synthesise with
`yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"` and infer no latch.
