* ============================================================================
* dt_unit.spice   unary DAC cell: latch, driver, source
* ============================================================================

.subckt dt_unit D CLK OUTP OUTN VBP VBC VDDA VSSA
xlatch  D CLK q qb VDDA VSSA                    dt_latch
xdriver q qb swp swn VDDA VSSA                  dt_driver
xsource VBP VBC swp swn OUTP OUTN VDDA          dt_source
.ends dt_unit

* unit cell with its local wire loads --------------------------------------
* For the schematic-level unit testbench only. The drawn array brings its own
* extracted wiring.

.subckt dt_unit_wired D CLK OUTP OUTN VBP VBC VDDA VSSA
xlatch  D CLK q qb VDDA VSSA                    dt_latch
xdriver q qb swp swn VDDA VSSA                  dt_driver
xsource VBP VBC swp swn OUTP OUTN VDDA          dt_source

* latch to driver to switch gates, a few um each
xwq   q   VSSA cparasitic c=1f
xwqb  qb  VSSA cparasitic c=1f
xwswp swp VSSA cparasitic c=2f
xwswn swn VSSA cparasitic c=2f
.ends dt_unit_wired
