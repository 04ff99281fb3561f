Kit cells simulated without junctions or wiring
===============================================

The sign-off took every sky130_fd_sc_hd cell from the kit's SPICE netlists, whose devices carry no junction areas (the kit's models then take ad, as, pd and ps as 0) and no wiring. The control's strobe and pulse chains, both row decoders, the write assist's gate and DOUT's buffers are kit cells, so the read path came out fast. The model's block decks and the read bench that model_agreement compares with were built from the same netlists, so the two agreed (7.9% at tt) while both left the parasitics out.

With each kit cell simulated from its layout as extracted (a [[cell]] entry with parasitics = "c" for each of the 20 kit cells that the benches hold), the read bench at tt read in 3.22 ns, against 2.305 ns from the committed tt parameter package, 28.4% fast against the limit of 20% (`signoff sim signoff/arbor_hold.toml model --corner tt` on 0212b99, committed_error_pct). The model with fresh parameters from the same run agreed within 7.3%, because its control deck then gave SAE 2.49 ns after the edge instead of 1.85.

Fix: the kit cells are extracted in every configuration that holds them (signoff/arbor_hold.toml, which the records and crossing configurations include, and signoff/column.toml for the column bench's load). The model bench compares the committed package of its corner with the same transistor read (own row model_committed_agreement, at most 20% at tt), and make model-params installs a package whenever its run ended, since a stale package misses that row by design. The switch also moved the strobe late enough to read a 0 wrongly at sf_cold (control-strobe-late-unselected-rows.rst), which was fixed before the packages were remade at all five corners on ddc46c3 (model 7.7 to 8.5% fast of the transistors, committed tt package 7.8%).
