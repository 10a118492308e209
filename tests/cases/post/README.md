# Waveform tables for the measurement tests

These small tables feed tests/test_post.py. There is a good table, an empty file, a row with
a field missing and a row with a word that is not a number, in both formats that the decks'
wrdata writes: with a header of vector names for gbwave.Wave (good.dat, empty.dat,
short_row.dat, garbled.dat), and as four bare columns for rsnm.py (rsnm_short_row.dat,
rsnm_garbled.dat). The project wrote them for its own tests.
