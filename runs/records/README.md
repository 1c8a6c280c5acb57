# Model records

Every file below this folder is written by `make records`, which runs the model bench (`python3 -m jdmodel.bench`) at each corner through `signoff sim` and copies its outputs here. `sim.log` is that run's log and `table.md` its table of rows. Note that `--corner` also judges the typical-only row `model_op1db` at the other corners, so the exit status at the end of `sim.log` is 1 whenever the model reads more than 0.5 dB off at any corner.

| file | contents |
|---|---|
| `model_curve.csv` | the model's Pout, gain, AM-PM and PAE against available input power, 0.1 dB steps |
| `whole_curve.csv` | the whole driver on transistors in the same run, 1 dB steps |
| `model_imd3.csv` | two-tone IMD3 against output power per tone, 1 MHz spacing |
| `model_sparam_hi.csv`, `model_sparam_lo.csv` | the small-signal cascade of the three blocks, each range |
| `model.json` | the block simulations, the sources and loads between the blocks, and the Rapp and Saleh fits |
