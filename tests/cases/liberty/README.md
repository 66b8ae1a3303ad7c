# Liberty test cases

The header files cut from the kit's Liberty, and their edited copies, are in tests/fixtures/liberty.

These files are written for the tests. syntax_features.lib holds one of each construct that the parser must accept, and every bad_*.lib breaks one rule at a known line, which the parse test checks. merge_*.lib are cell files that the merge must refuse, and sta_nand2.v is the one-gate design that OpenSTA times to compare its table lookup with ours.
