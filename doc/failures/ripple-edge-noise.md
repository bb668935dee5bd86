# Ripple: numerical noise on single clk_out edges

The bench saves clk_out every 20 ps, and the simulator keeps that step across the 30 ps edges of outbuf, so an edge has about one sample on its steep part. Edge by edge against the quiet run, every rippled run carried about 0.6 ps rms of noise from edge to edge that follows no tone of the ripple. At tt this noise alone read 2.3 ps p-p in the div2 run, whose path does not reach clk_out, and it was counted in the total and in every share.

We now take each crossing from the cubic through the two samples either side of it, which brings the noise to about 0.45 ps rms. The row figure (phase_deviation_pp_ps) and the shares are the peak-to-peak of the part of the edge times that is locked to the ripple, fitted as the 40 MHz tone and two harmonics together with the mean period. The peak-to-peak of all edges about the mean period is still printed (phase_deviation_edges_pp_ps), and the rms of what the fit leaves is printed as edge_noise_rms_ps. The locked figure is only meaningful while edge_noise_rms_ps stays well below it.

The same tt run (schematic, lock at band 4, 800 MHz) read as follows with the two methods.

| figure | straight line, all edges | cubic, locked part |
|---|---|---|
| total | 8.85 ps | 7.08 ps |
| rail | 6.86 ps | 5.53 ps |
| lvlshift | 3.33 ps | 1.52 ps |
| decoder | 2.58 ps | 0.42 ps |
| div2 | 2.37 ps | 0.39 ps |
| outbuf | 2.94 ps | 0.82 ps |
