# Layout density beside the kit

Written by `make density` (`python -m iris_weave.signoff.density`) from the GDS of `make library` and the kit's GDS, by the same code (see the module text). Devices are poly-over-diffusion regions; met1 is counted between the rails, over the band's area; tracks are the hd met1 tracks (pitch 0.34 um) it crosses; the contacted gate pitch is the distance between neighbouring gates with a diffusion contact between them. The kit's rhythm (issue 13): at most 1.45 sites per device pair, 12 % met1 on at most 3 tracks, contacted gate pitch at most 0.46 um.

| cell | rows | sites | devices | sites per device pair | met1 between the rails | met1 tracks in use | contacted gate pitch, most common / largest (um) | at the rhythm |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 1 | 16 | 24 | 1.33 | 7.7 % | 2 | 0.420 / 0.660 | yes |
| sky130_fd_sc_hd__dlxtp_1 | 1 | 12 | 18 | 1.33 | 5.7 % | 2 | 0.420 / 0.495 | yes |
| sky130_fd_sc_hd__mux4_1 | 1 | 21 | 26 | 1.61 | 10.5 % | 3 | 0.420 / 0.765 | no: 1.61 sites per device pair > 1.45 |
| c2mff_1 | 1 | 24 | 24 | 2.00 | 27.8 % | 4 | 0.720 / 0.720 | no: 2.00 sites per device pair > 1.45; met1 27.8 % of the area between the rails > 12 %; met1 on 4 tracks > 3; contacted gate pitch 0.720 um > 0.46 |
| cfgbank8_1 | 2 | 49 | 92 | 2.13 | 23.1 % | 7 | 0.720 / 0.720 | no: 2.13 sites per device pair > 1.45; met1 23.1 % of the area between the rails > 12 %; met1 on 7 tracks > 3; contacted gate pitch 0.720 um > 0.46 |
| cfglat_1 | 1 | 12 | 12 | 2.00 | 0.0 % | 0 | 0.420 / 1.420 | no: 2.00 sites per device pair > 1.45 |
| lut2_1 | 2 | 13 | 20 | 2.60 | 26.1 % | 8 | 0.720 / 0.720 | no: 2.60 sites per device pair > 1.45; met1 26.1 % of the area between the rails > 12 %; met1 on 8 tracks > 3; contacted gate pitch 0.720 um > 0.46 |
| rmux4_1 | 2 | 13 | 20 | 2.60 | 26.1 % | 8 | 0.720 / 0.720 | no: 2.60 sites per device pair > 1.45; met1 26.1 % of the area between the rails > 12 %; met1 on 8 tracks > 3; contacted gate pitch 0.720 um > 0.46 |
| rtbuf_2 | 1 | 11 | 12 | 1.83 | 19.3 % | 2 | 0.720 / 0.720 | no: 1.83 sites per device pair > 1.45; met1 19.3 % of the area between the rails > 12 %; contacted gate pitch 0.720 um > 0.46 |
| saff_1 | 2 | 16 | 20 | 3.20 | 23.2 % | 7 | 0.720 / 0.720 | no: 3.20 sites per device pair > 1.45; met1 23.2 % of the area between the rails > 12 %; met1 on 7 tracks > 3; contacted gate pitch 0.720 um > 0.46 |
| sbpass_1 | 1 | 17 | 18 | 1.89 | 32.2 % | 3 | 0.720 / 0.720 | no: 1.89 sites per device pair > 1.45; met1 32.2 % of the area between the rails > 12 %; contacted gate pitch 0.720 um > 0.46 |
| sdynff_1 | 2 | 25 | 45 | 2.22 | 28.6 % | 8 | 0.720 / 0.720 | no: 2.22 sites per device pair > 1.45; met1 28.6 % of the area between the rails > 12 %; met1 on 8 tracks > 3; contacted gate pitch 0.720 um > 0.46 |
| tgff_1 | 1 | 25 | 22 | 2.27 | 31.8 % | 4 | 0.720 / 0.720 | no: 2.27 sites per device pair > 1.45; met1 31.8 % of the area between the rails > 12 %; met1 on 4 tracks > 3; contacted gate pitch 0.720 um > 0.46 |
