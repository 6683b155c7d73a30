# Schematic against extracted block

Once `ota_fc` has its layout, `signoff run` judges every row of the specification on the extracted block. This study sets each row's figure at each corner on the schematic beside the same figure on the extracted block, so that you can see what the layout costs row by row. It reads the `values.csv` files that `signoff run` and `signoff sim` leave and runs nothing itself.

## Running the study

Run every bench on the schematic in a copy of the tree (signoff empties its own run folders), then the whole sign-off, and set the two side by side from the repository's root:

```
for bench in loop noise dc swing supply slew offset startup; do signoff sim signoff/ota_fc.toml $bench --schematic; done
signoff run signoff/ota_fc.toml
.venv/bin/python studies/extracted/compare.py --schematic build/signoff/ota_fc.sim.*/spec/values.csv \
    --extracted build/signoff/ota_fc/spec/values.csv
```

Each cell of the table is the schematic's figure over the extracted block's. The script stops on a line that lacks a field or a number, on a figure given twice, and on a `--schematic` file that holds runs of another netlist.
