comparator offset after auto-zero, dac as source

.include iptat.inc

.param lpmode=0
.param period={1u + 9u*lpmode}
.param veb1_level=0.62
.param vref_level=0.57
.csparam period={period}
.csparam veb1_level={veb1_level}
.csparam supply={vdd}

* supply
Vdd vdd 0 {vdd}

* pnp nodes and reference, each through about the pnp impedance
Vveb1 veb1_source 0 {veb1_level}
Rveb1 veb1_source veb1 13k
Vveb2 veb2_source 0 {veb1_level}
Rveb2 veb2_source veb2 13k
Vvref vref_source 0 {vref_level}
Rvref vref_source vref 13k

* bias from the sensor core, its IBUF output into a diode like the buffer's
Xcore vdd 0 core_veb1 core_veb2 core_ibuf ib 0 ragtempsense_core
Xbufbias core_ibuf core_ibuf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control sequence, 1 ns edges
Vsample sample_in 0 pwl(0 {vdd} {3*period} {vdd} {3*period+1n} 0)
Vtoprst toprst_in 0 pwl(0 {vdd} {2*period} {vdd} {2*period+1n} 0)
Vaz1 az1_in 0 pwl(0 {vdd} {2.5*period} {vdd} {2.5*period+1n} 0)
Vaz2 az2_in 0 pwl(0 {vdd} {3*period} {vdd} {3*period+1n} 0)
Vlatch latch_in 0 pwl(0 0 {3.5*period} 0 {3.5*period+1n} {vdd})
Vlp lp_in 0 {lpmode*vdd}
Vbits bits_in 0 0

* kit buffers on every logic input
Xbuf_sample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
Xbuf_toprst toprst_in 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
Xbuf_az1 az1_in 0 0 vdd vdd az1 sky130_fd_sc_hd__buf_2
Xbuf_az2 az2_in 0 0 vdd vdd az2 sky130_fd_sc_hd__buf_2
Xbuf_latch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
Xbuf_lp lp_in 0 0 vdd vdd lp sky130_fd_sc_hd__buf_2
Xbuf_b9 bits_in 0 0 vdd vdd b9 sky130_fd_sc_hd__buf_2
Xbuf_b8 bits_in 0 0 vdd vdd b8 sky130_fd_sc_hd__buf_2
Xbuf_b7 bits_in 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
Xbuf_b6 bits_in 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
Xbuf_b5 bits_in 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf_b4 bits_in 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xbuf_b3 bits_in 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbuf_b2 bits_in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf_b1 bits_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf_b0 bits_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* device under test
Xdac vdd 0 veb1 veb2 vref vcm top sample toprst b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ragtempsense_dac
Xcmp vdd 0 top inn vcm ib az1 az2 toprst latch lp dec ragtempsense_comparator
Xdec_load dec 0 0 vdd vdd dec_out sky130_fd_sc_hd__buf_2

* Tighten the charge tolerance to 1e-16 C, because with the default 1e-14 C the result
* moved by up to 60 uV with the time step on the floating TOP and storage nodes.
.option chgtol=1e-16

.control
set num_threads=1
save top dec xcmp.out1p xcmp.out1n v(xcore.ptat) v(iptat_replica) i(viptat_replica)

* timing of one step
let t_stop = 4*period - 5n
let t_store = 2.5*period - 2n
let t_top = 3.5*period - 1n
let t_decide = 4*period - 10n
let t_step = period/50
set t_stop = "$&t_stop"
set t_store = "$&t_store"
set t_top = "$&t_top"
set t_decide = "$&t_decide"
set t_step = "$&t_step"
set supply = "$&supply"
set veb1_level = "$&veb1_level"

* bisect the VEB2 offset, first within 0.25 mV and then, if needed, out to 1 mV
* Most samples lie well inside 0.25 mV, where four steps reach 16 uV. A sample whose DEC
* never turned is checked at that end of the span, and one found beyond it is bisected
* again between 0.25 and 1 mV in five steps. Every step reruns the sequence up to the B9
* decision, with every bit 0, and moves only the VEB2 source by alter. No step resets the
* circuit, so all steps see one mismatch draw, and same_chip_uv compares the stage 1
* storage voltage of the first and the last step.
set span = 250u
set wide = 1m
let low = -$span
let high = $span
set low = "$&low"
set high = "$&high"
set low_seen = 0
set high_seen = 0
set bracket = 1
set stage = 1
set steps = 4
let step = 0
set step = "$&step"
let taken = 0
set taken = "$&taken"
while $step lt $steps
  let middle = ($low + $high)/2
  let level = $veb1_level + middle
  set middle = "$&middle"
  alter vveb2 dc = $&level
  tran $t_step $t_stop
  meas tran dec_middle find v(dec) at=$t_decide
  meas tran top_middle find v(top) at=$t_top
  if $taken eq 0
    let stored = v(xcmp.out1p) - v(xcmp.out1n)
    meas tran stored_first find stored at=$t_store
    set stored_first = "$&stored_first"
    set top_first = "$&top_middle"
    set middle_first = "$middle"
  end
  if $taken eq 1
    set top_second = "$&top_middle"
    set middle_second = "$middle"
  end
  if dec_middle gt $supply/2
    set low = "$middle"
    set low_seen = 1
  else
    set high = "$middle"
    set high_seen = 1
  end
  let step = $step + 1
  set step = "$&step"
  let taken = $taken + 1
  set taken = "$&taken"
  echo "step $taken: VEB2 offset $middle V, DEC $&dec_middle"

  * check an end that no step reached, and widen past it once
  if $step eq $steps
    let edge = 0
    if $low_seen eq 0
      let edge = $low
    end
    if $high_seen eq 0
      let edge = $high
    end
    * the wide search already knows its inner end
    if ($stage eq 2) and (abs(edge) lt $wide/2)
      let edge = 0
    end
    set edge = "$&edge"
    if $edge ne 0
      let level = $veb1_level + $edge
      alter vveb2 dc = $&level
      tran $t_step $t_stop
      meas tran dec_edge find v(dec) at=$t_decide
      let taken = $taken + 1
      set taken = "$&taken"
      echo "edge at $edge V: DEC $&dec_edge"
      let beyond = (($edge lt 0) and (dec_edge lt $supply/2)) or (($edge gt 0) and (dec_edge gt $supply/2))
      if beyond
        if $stage eq 1
          echo "offset beyond $span V, searching out to $wide V"
          if $edge lt 0
            let low = -$wide
            let high = -$span
          else
            let low = $span
            let high = $wide
          end
          set low = "$&low"
          set high = "$&high"
          set low_seen = 0
          set high_seen = 0
          set stage = 2
          set steps = 9
        else
          set bracket = 0
        end
      end
    end
  end
end
let stored = v(xcmp.out1p) - v(xcmp.out1n)
meas tran stored_last find stored at=$t_store
let gain_top = ($top_second - $top_first)/($middle_second - $middle_first)
set gain_top = "$&gain_top"

* report at TOP
let offset_mv = 1000*$gain_top*($low + $high)/2
* An offset outside the span fails the row with 99 mV.
if $bracket eq 0
  let offset_mv = 99
  echo "offset outside the searched span"
end
let iptat = 1e6 * v(xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)
let iptat_ua = iptat[length(iptat)-1]
* A core outside its current window fails the row with 99 mV.
if (iptat_ua lt 0.5) or (iptat_ua gt 2)
  let offset_mv = 99
  echo "PTAT current outside 0.5 to 2 uA"
end
let same_chip_uv = 1e6*(stored_last - $stored_first)
echo "iptat_ua = $&iptat_ua"
echo "offset_mv = $&offset_mv"
echo "same_chip_uv = $&same_chip_uv"
echo "top_gain = $gain_top"
echo "clock period $&period s"
.endc
.end
