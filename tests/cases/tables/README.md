# Table slice

These two tables are a slice of the tt tables for the unit tests in `tests/tables.test`. `make slice` writes them with

    bin/sweda tables -corners tt -temps "0 27" -lengths "0.5 0.6" -vds "0.3 0.8" -vgs "0.6 1.6 0.01" build/slice

and copies them here. Run it again after a change to the table generator or the kit's models, and commit the result.
