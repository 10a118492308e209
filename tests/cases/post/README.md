Small waveform tables for the measurement tests (tests/test_post.py): a good table, an empty
file, a row with a field missing and a row with a word that is not a number, in the formats
that the decks' wrdata writes (a header of vector names for gbwave.Wave; four bare columns for
rsnm.py). Written for the project's tests.
