# Repeated time stamps in the deskew sweep

The first run of the 256-code deskew bench at ss_hot stopped after its sweep deck, about 32 CPU minutes in, with "crossings: time is not strictly increasing". The waveform file held 209 rows with the time stamp 2.45431e-07 s, at a corner of a code source, where ngspice had taken steps of about 1e-18 s. `wrdata` prints time with ten digits, so those steps came out as one time, while the voltages still moved smoothly between them.

The bench now drops every row that repeats the time of the row before, and fails if time ever runs backwards. The run was finished from the waveforms already written, and later runs went through in one pass. Any bench that reads long `wrdata` records with 1 ps steps can meet the same rows.
