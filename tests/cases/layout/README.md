# Layout test inputs

`garbled.toml` is a design file that is not valid TOML (an unclosed table name and a doubled `=`). `tests/test_layout.py` gives it to the layout assembly, which must refuse it with status 2.

The other layout cases are written by the tests themselves into a temporary folder, as one-line edits of `designs/ringvco.toml`, so that they follow the design file as the sizing step rewrites it.
