# Tables measured at ff

These tables were written by `bench/loop.sh` (the model bench at ff, -40 C, 0.735 V, run
`build/run/cache_model_ff` of commit 7a6fcef, schematic). The run field of each stamp was set to
`ff-measured` when they were copied here. The model's tests start the loop in band 11 at 4.8 GHz
on them, where the line at the fast rail spans 1.6 periods.
