# Test inputs

Every file in this folder except the generator is written by `python3 -m tests.cases.generate`, and tests/test_cases.py checks that each file matches its generator.

| File | What it holds |
|---|---|
| tone_known.txt | 2^16 bits of a -6 dBFS 250 kHz tone, dithered so that the error is white with variance 1 - A^2/2, seed 7 |
| tone_inverted.txt | the same stream with every bit inverted, a tone of inverted sign |
| tone_truncated.txt | tone_known.txt less its last bit |
| tone_garbled.txt | tone_known.txt with two foreign characters after bit 1000 |
| comp_k0.log | a comparator deck's log with ngspice's warnings and repeated figures |
| model.log | the figure lines of one model run |
