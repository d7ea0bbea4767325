# Typical model tables

These tables feed the logic bench (`benches/logic.sh`), which trains the Verilated logic around the link model on them. They come from block runs at tt (0.70 V, 25 °C, every scale at 1), and they are kept in the tree so that the bench does not depend on the circuits of the day. `make.sh` remakes them through `benches/model_tables.sh`, and it writes the revision it ran from into the first line of each table.

Every table was made by `make.sh --random` at tt from the working tree of the change that brought the pulse tables as rising and falling edge responses of the lane's own mux4, the receive path's random jitter term and the slicer clock buffer's divider on its own clocks, before that change's mux4 stored-gate repair (their first line names the revision that change started from). The jitter table was made again, by `MODEL_TABLES_ONLY=jitter make.sh --random`, from the working tree of the change that holds the converter's stages at their crossings in the transmit noise run and gives the converter 4-fin first inverters, and once more from the working tree of the change that gives the slicer clock buffer's fixed trim pair one more PMOS fin. The slicer table holds 5 mismatch seeds, which the logic bench's offset case needs. The jitter table holds the random terms of both clock paths and their supply terms. The receive delay table holds 128 codes, measured every fourth code and interpolated between, because the logic's `rx_phase` has 7 bits and the model refuses a table of another length.

To remake every table, run `bash tests/cases/model_typical/make.sh`. It takes the `tt` models from `$PDK_ROOT`, and you can name a subset with `MODEL_TABLES_ONLY`. Add `--random` for the slicer offset spread, which the logic bench's offset case needs, and note that it also asks for the random jitter terms when `jitter.txt` is made.
