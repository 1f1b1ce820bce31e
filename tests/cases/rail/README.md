# Rail study test cases

These files are inputs of tests/test_rail_measure.py; no tool writes them.

| File | Contents |
|---|---|
| values.csv | Two samples of each of the nine mismatch rows, two nominal rows and a sample of a row outside the mismatch check |
| no_sample.csv | Nominal mismatch rows and a sample of another row, but no sample of a mismatch row |
| garbled.csv | A mismatch sample whose value is not a number |

The waveform files of the mismatch deck are built by the tests themselves in a temporary folder.
