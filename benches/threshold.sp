otter-fuse threshold bench: the fuse resistance at which a read flips, after 300 ohm and after an open fuse

.include cells/sense_core.spice
* ren rises at 20 ns, as the posts read it, and the clock is high for half of each period
.param lead=20n high=10n
.include benches/sequencer_outputs.spice
.include benches/strobes.spice
.include benches/wordlines.spice
.include benches/wordlines_late.spice
.include benches/column.spice

* SUPPLIES AND BIAS
* With ibias_late = 1 the bias current is off in the operating point and steps on with ren,
* where the ports ask for it at least 100 ns before the walk starts.
.param ibias=10u ibias_late=0
vdd vdd 0 {vdd}
ib 0 ibias pwl(0 '(1-ibias_late)*ibias' 20n '(1-ibias_late)*ibias' 21n {ibias})
rib ibias 0 1meg
vprog vprog 0 {vprog}
vvsel vsel 0 0
vpulse pulse 0 0

* FUSES
* Row 1 is read after 300 ohm and row 3 after an open fuse, so X starts the two test reads from
* either side of VG. The control block sets rfuse1 and rfuse3.
.param rfuse0=300 rfuse1=300 rfuse2=1e9 rfuse3=1k
.param rfuse4=300 rfuse5=300 rfuse6=300 rfuse7=300 rfuse8=300 rfuse9=300
.param rfuse10=300 rfuse11=300 rfuse12=300 rfuse13=300 rfuse14=300 rfuse15=300

* ROW DRIVERS
* the wordlines of benches/wordlines.spice, of which the four reads up to 120 ns are run
xdriver0 wl0 mode rd g0 vwl vdd 0 row_driver
xdriver1 wl1 mode rd g1 vwl vdd 0 row_driver
xdriver2 wl2 mode rd g2 vwl vdd 0 row_driver
xdriver3 wl3 mode rd g3 vwl vdd 0 row_driver
vg4 g4 0 0
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 0
vg8 g8 0 0
vg9 g9 0 0
vg10 g10 0 0
vg11 g11 0 0
vg12 g12 0 0
vg13 g13 0 0
vg14 g14 0 0
vg15 g15 0 0

* READ PATH
xcore ibias ren sae bl dout vg nwell vdd 0 sense_core
xswitch bl bf ren 0 column_switch
vj nwell vg 0
xload doutb dout vdd 0 sg13g2_buf_1

* Each pass of the loop is one transient of four reads, with dout sampled 0.5 ns before the
* next wordline edge. The first two passes read both test rows at 300 ohm and 1 kohm. After
* them each test row is bisected on its own bracket, which is widened by steps of 10 (down
* by 3) while a limit misreads, until it is within 1 ohm or 0.1%. The post script judges the
* record, so a side that gives up or a pass cut short is caught there.
* DECISION STEP
.include benches/decision_step.spice
xstep xcore.outp xcore.outn xcore.xlatch_q xcore.xlatch_qb decision_step

.control
save v(dout) v(vdd)
echo "step after_low_ohm after_low_v after_high_ohm after_high_v short_v open_v" > threshold_reads.txt

let step = 0
let last = 40
let ra = 300
let rb = 1000
let lo_a = -1
let hi_a = -1
let lo_b = -1
let hi_b = -1
let done_a = 0
let done_b = 0

while step lt last
  alterparam rfuse1 = $&ra
  alterparam rfuse3 = $&rb
  reset
  tran 0.2n 120n

  * SAMPLES
  unlet supply v0 v1 v2 v3
  meas tran supply find v(vdd) at=1n
  meas tran v0 find v(dout) at=59.5n
  meas tran v1 find v(dout) at=79.5n
  meas tran v2 find v(dout) at=99.5n
  meas tran v3 find v(dout) at=119.5n
  let half = supply / 2
  echo "$&step $&ra $&v1 $&rb $&v3 $&v0 $&v2" >> threshold_reads.txt

  * BRACKETS
  if v1 gt half
    if hi_a lt 0 | ra lt hi_a
      let hi_a = ra
    end
  else
    if ra gt lo_a
      let lo_a = ra
    end
  end
  if v3 gt half
    if hi_b lt 0 | rb lt hi_b
      let hi_b = rb
    end
  else
    if rb gt lo_b
      let lo_b = rb
    end
  end
  let step = step + 1

  * NEXT PROBES
  if step eq 1
    let ra = 1000
    let rb = 300
  else
    if lo_a lt 0
      let ra = hi_a / 3
      if hi_a lt 2
        let done_a = 1
      end
    else
      if hi_a lt 0
        let ra = lo_a * 10
        if lo_a gt 0.99e6
          let done_a = 1
        end
      else
        let tol_a = 1
        if hi_a gt 1000
          let tol_a = hi_a / 1000
        end
        let ra = (lo_a + hi_a) / 2
        if hi_a - lo_a le tol_a
          let done_a = 1
        end
      end
    end
    if lo_b lt 0
      let rb = hi_b / 3
      if hi_b lt 2
        let done_b = 1
      end
    else
      if hi_b lt 0
        let rb = lo_b * 10
        if lo_b gt 0.99e6
          let done_b = 1
        end
      else
        let tol_b = 1
        if hi_b gt 1000
          let tol_b = hi_b / 1000
        end
        let rb = (lo_b + hi_b) / 2
        if hi_b - lo_b le tol_b
          let done_b = 1
        end
      end
    end

    * A finished side reads its last value again while the other goes on.
    if done_a eq 1
      if hi_a gt 0
        let ra = hi_a
      else
        let ra = lo_a
      end
    end
    if done_b eq 1
      if hi_b gt 0
        let rb = hi_b
      else
        let rb = lo_b
      end
    end
    if done_a eq 1 & done_b eq 1
      let last = step
    end
  end
end
.endc
.end
