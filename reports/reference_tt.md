# Reference characterization against the kit (tt_025C_1v80, schematic netlists)

`build/aproscal characterize --corner tt_025C_1v80 --out out/tt`, then
`build/aproscal compare --lib out/tt/aproscal__tt_025C_1v80.lib --reference
$PDK_ROOT/.../sky130_fd_sc_hd__tt_025C_1v80.lib --json out/tt/compare.json`.
Every value is from our ngspice runs on the kit's schematic netlists; the
kit's Liberty is only the reference.

What the numbers say:

- **Delay tables**: overall median |error| 14.1 % (bound 25 %). Our
  schematic runs are mostly faster than the kit. The arcs with the largest
  medians (inputiso0p_1 SLEEP->X cell_fall 31.8 %, inputisolatch_1
  SLEEP_B->Q cell_rise 29.7 %, cell_fall 20.7 %) close to 3.2 %, 4.6 % and
  2.3 % on the Magic-extracted netlists
  (`reports/reference_tt_extracted.md`): the gap is the layout's parasitic
  and junction capacitance, which the schematic netlist lacks (it has no
  ad/as/pd/ps). The worst single points (up to 222 %) are near-zero
  delays: cell_fall of the strong inverters and of isobufsrc_4 SLEEP->X at
  the largest input slew and smallest load, where the delay is a few ps.
- **Pin capacitance**: the charge a pin draws over a whole transition (Miller
  charge included) divided by the supply; 7 to 38 % below the kit on the
  schematic netlist, -9 to +11 % on the extracted one (the input net's wiring
  and junction capacitance). rise_capacitance equals fall_capacitance: over a
  full transition the charge in equals the charge out. The ring and beat
  methods measured the charge a stage draws in a ring: 2.452 fF for
  clkinvkapwr_1, equal to this pin capacitance.
- **Internal power** (per related_pg_pin; compared summed over the rails):
  output-arc tables agree with the kit within 0.8 % of each table's largest
  value at the median point, 4.8 % at worst. The load's C*V^2/2 comes off
  both edges on the output's power pin, the kit's split. Input-pin power
  differs by convention: the kit's values are -/+ C_pin*V^2/2 on rise/fall;
  ours are the energy the cell's rails deliver while the pin toggles with
  every output quiet.
- **Leakage**: 3.4 to 7.1 times the kit's cell_leakage_power. Measured per
  rail (`out/tt/characterize.json`): the n-well junction current through VPB
  is most of it in the output-low states (e.g. clkinvkapwr_1, A high:
  0.019 pW from KAPWR, 12 pW from VPB), and the NMOS subthreshold current in
  the output-high states is 14 times the kit's (3.3 pW against 0.24 pW).
  Both are what this ngspice and these models give; the kit's values come
  from another simulation that we cannot reproduce.
- **Latch timing checks** (reported, error relative to each table's largest
  value): setup and hold medians 5 to 22 %; min_pulse_width 27 %. Criteria
  in README (setup: 10 % data-to-Q degradation; hold: 10 % glitch; pulse
  width: the pulse passes data, the larger over new data 1 and 0: 167.0,
  159.2 and 127.8 ps at the three enable slews, all set by storing a 0;
  storing a 1 takes 56.5, 92.8 and 16.1 ps).

Overall median |relative error| over every point of the 48 delay tables: **14.1 %** (worst point 222.5 %).

| cell | arc | table | median % | worst % |
|---|---|---|---:|---:|
| lpflow_clkbufkapwr_2 | A->X | cell_rise | 18.6 | 38.9 |
| lpflow_clkbufkapwr_2 | A->X | rise_transition | 7.7 | 34.1 |
| lpflow_clkbufkapwr_2 | A->X | cell_fall | 7.9 | 21.3 |
| lpflow_clkbufkapwr_2 | A->X | fall_transition | 13.4 | 31.7 |
| lpflow_clkinvkapwr_1 | A->Y | cell_rise | 10.7 | 34.8 |
| lpflow_clkinvkapwr_1 | A->Y | rise_transition | 10.5 | 27.4 |
| lpflow_clkinvkapwr_1 | A->Y | cell_fall | 15.9 | 85.3 |
| lpflow_clkinvkapwr_1 | A->Y | fall_transition | 12.3 | 44.5 |
| lpflow_clkinvkapwr_4 | A->Y | cell_rise | 8.2 | 32.8 |
| lpflow_clkinvkapwr_4 | A->Y | rise_transition | 9.4 | 44.2 |
| lpflow_clkinvkapwr_4 | A->Y | cell_fall | 12.5 | 161.3 |
| lpflow_clkinvkapwr_4 | A->Y | fall_transition | 11.3 | 48.9 |
| lpflow_clkinvkapwr_8 | A->Y | cell_rise | 14.1 | 35.6 |
| lpflow_clkinvkapwr_8 | A->Y | rise_transition | 14.8 | 47.4 |
| lpflow_clkinvkapwr_8 | A->Y | cell_fall | 18.0 | 222.5 |
| lpflow_clkinvkapwr_8 | A->Y | fall_transition | 18.0 | 54.0 |
| lpflow_inputiso0p_1 | A->X | cell_rise | 16.3 | 35.2 |
| lpflow_inputiso0p_1 | A->X | rise_transition | 17.7 | 30.8 |
| lpflow_inputiso0p_1 | A->X | cell_fall | 13.5 | 27.3 |
| lpflow_inputiso0p_1 | A->X | fall_transition | 16.9 | 34.6 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_rise | 15.2 | 34.3 |
| lpflow_inputiso0p_1 | SLEEP->X | rise_transition | 17.9 | 33.2 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_fall | 31.8 | 61.6 |
| lpflow_inputiso0p_1 | SLEEP->X | fall_transition | 18.1 | 37.5 |
| lpflow_inputiso1n_1 | A->X | cell_rise | 14.4 | 31.3 |
| lpflow_inputiso1n_1 | A->X | rise_transition | 16.2 | 29.2 |
| lpflow_inputiso1n_1 | A->X | cell_fall | 11.5 | 20.2 |
| lpflow_inputiso1n_1 | A->X | fall_transition | 13.5 | 25.6 |
| lpflow_inputiso1n_1 | SLEEP_B->X | cell_rise | 9.6 | 25.4 |
| lpflow_inputiso1n_1 | SLEEP_B->X | rise_transition | 16.2 | 28.6 |
| lpflow_inputiso1n_1 | SLEEP_B->X | cell_fall | 17.7 | 44.8 |
| lpflow_inputiso1n_1 | SLEEP_B->X | fall_transition | 14.0 | 25.5 |
| lpflow_inputisolatch_1 | D->Q | cell_rise | 15.6 | 28.9 |
| lpflow_inputisolatch_1 | D->Q | rise_transition | 13.9 | 36.0 |
| lpflow_inputisolatch_1 | D->Q | cell_fall | 12.2 | 19.1 |
| lpflow_inputisolatch_1 | D->Q | fall_transition | 17.7 | 27.3 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | cell_rise | 29.7 | 49.6 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | rise_transition | 13.9 | 35.8 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | cell_fall | 20.7 | 38.5 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | fall_transition | 18.6 | 26.3 |
| lpflow_isobufsrc_4 | A->X | cell_rise | 19.5 | 32.8 |
| lpflow_isobufsrc_4 | A->X | rise_transition | 18.4 | 34.9 |
| lpflow_isobufsrc_4 | A->X | cell_fall | 2.3 | 14.2 |
| lpflow_isobufsrc_4 | A->X | fall_transition | 10.4 | 13.3 |
| lpflow_isobufsrc_4 | SLEEP->X | cell_rise | 16.3 | 36.6 |
| lpflow_isobufsrc_4 | SLEEP->X | rise_transition | 11.1 | 35.5 |
| lpflow_isobufsrc_4 | SLEEP->X | cell_fall | 11.2 | 183.6 |
| lpflow_isobufsrc_4 | SLEEP->X | fall_transition | 12.3 | 40.5 |

Timing checks (error relative to the table's largest |value|):

| cell | check | table | median % | worst % |
|---|---|---|---:|---:|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D setup_falling SLEEP_B | rise_constraint | 4.7 | 14.2 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D setup_falling SLEEP_B | fall_constraint | 21.5 | 28.5 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D hold_falling SLEEP_B | rise_constraint | 6.1 | 19.3 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D hold_falling SLEEP_B | fall_constraint | 11.0 | 13.2 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B min_pulse_width SLEEP_B | rise_constraint | 27.0 | 94.9 |
