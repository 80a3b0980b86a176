# The model's Verilator build takes minutes

## Symptom
The first build of the model bench wrote 79 MB of C++ and took 400 s, most of it in the C++ compiler.

## Cause
Verilator unrolls every loop with constant bounds up to 64 iterations, and it inlines functions into each block that calls them. The harmonic-balance solve nests loops over 25 unknowns and 256 samples, so the unrolled code grows with the product of their bounds, once for each evaluation block.

## Fix
The two heavy functions, class_e and complex_solve, carry `/*verilator no_inline_task*/`, and `model/verilator.f` passes `--unroll-count 1`. Every build of the model (the model bench, `make model-test` and `make sweep`) reads that file. The model bench's build now writes 0.4 MB of C++ and takes about 20 s, and the testbench's about 45 s.
