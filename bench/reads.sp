* ==============================================================================
* reads.sp  logic drive for one pixel read and one injection read
* ==============================================================================
* Times follow the sequencer: tpix and tinj are the starts of the pixel read
* and of the injection read, and az closes again as each select opens. A bench
* that needs one read only sets the other start past its stop time. shs and
* shr are closed from the start until 0.2 us before the pixel read, so the
* operating point precharges Cs and Cr to aout in auto-zero, as the
* sequencer does 1.3 us before the row read. With
* rst_hold = 1 the pixel reset stays closed through the read, so both samples
* see fd at vdda. Levels are vdd_logic with 2 ns edges through 1 kohm, as from
* a logic driver.
.param tpix = 0.5u tinj = 100u tedge = 2n vl = {vdd_logic} rst_hold = 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vlpd   l_pd    0 0
vlfast l_fast  0 0
vlaz   l_az    0 pwl(0 {vl}
+ {tpix+1u} {vl} {tpix+1u+tedge} 0 {tpix+3.5u} 0 {tpix+3.5u+tedge} {vl}
+ {tinj+1u} {vl} {tinj+1u+tedge} 0 {tinj+3.5u} 0 {tinj+3.5u+tedge} {vl})
vlshs  l_shs   0 pwl(0 {vl} {tpix-0.2u} {vl} {tpix-0.2u+tedge} 0
+ {tpix+1.1u} 0 {tpix+1.1u+tedge} {vl} {tpix+1.4u} {vl} {tpix+1.4u+tedge} 0
+ {tinj+1.1u} 0 {tinj+1.1u+tedge} {vl} {tinj+1.4u} {vl} {tinj+1.4u+tedge} 0)
vlshr  l_shr   0 pwl(0 {vl} {tpix-0.2u} {vl} {tpix-0.2u+tedge} 0
+ {tpix+2.2u} 0 {tpix+2.2u+tedge} {vl} {tpix+3.4u} {vl} {tpix+3.4u+tedge} 0
+ {tinj+2.2u} 0 {tinj+2.2u+tedge} {vl} {tinj+3.4u} {vl} {tinj+3.4u+tedge} 0)
vlsel  l_sel   0 pwl(0 0 {tpix} 0 {tpix+tedge} {vl} {tpix+3.5u} {vl} {tpix+3.5u+tedge} 0)
vlrst  l_rst   0 pwl(0 {vl*rst_hold} {tpix+1.6u} {vl*rst_hold} {tpix+1.6u+tedge} {vl})
vlisel l_isel  0 pwl(0 0 {tinj} 0 {tinj+tedge} {vl} {tinj+3.5u} {vl} {tinj+3.5u+tedge} 0)
vlirst l_irst  0 pwl(0 {vl} {tinj-0.1u} {vl} {tinj-0.1u+tedge} 0 {tinj+1.6u} 0 {tinj+1.6u+tedge} {vl})
vlitg  l_itg   0 pwl(0 0 {tinj} 0 {tinj+tedge} {vl} {tinj+1.5u} {vl} {tinj+1.5u+tedge} 0)

* ------------------------------------------------------------------------------
* Driver impedance
* ------------------------------------------------------------------------------
rlpd   l_pd   pd        1k
rlfast l_fast bias_fast 1k
rlaz   l_az   az        1k
rlshs  l_shs  shs       1k
rlshr  l_shr  shr       1k
rlsel  l_sel  sel       1k
rlrst  l_rst  rst       1k
rlisel l_isel inj_sel   1k
rlirst l_irst inj_rst   1k
rlitg  l_itg  inj_tg    1k
