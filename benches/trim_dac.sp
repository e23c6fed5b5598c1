trim_dac: current sunk from each lead at every trim code and sign
.include benches/fixture.inc

Xsupplies vdd dvdd vsup supplies
Xibias vsup ibias ibias_source

* BIAS
* stim_bias feeds IBTRIM and holds PDH low; its other copies go to their loads.
Rpd pd 0 100
Xbias vdd 0 dvdd ibias pd vmid pdh pdbh ibgm ibcm iba1 iba2 ibtrim stim_bias
Xbias_loads ibgm ibcm iba1 iba2 spare 0 bias_loads
Cw_ibtrim ibtrim 0 30f
Cw_pdh pdh 0 200f

* LEADS
* The common-mode loop holds both leads at VMID; each meter reads the current
* that the DAC sinks from its lead.
Vlead lead 0 {vdd / 2}
Vmeter_p lead outp_w 0
Rw_p outp_w outp 10
Vmeter_n lead outn_w 0
Rw_n outn_w outn 10
Cw_outp outp 0 150f
Cw_outn outn 0 150f

* TRIM INPUTS
* Each bit is a 0 or 1 that the control loop sets, applied at the DVDD level
* through 100 Ohm.
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vbs bs 0 0
Bt0 t0_src 0 V = v(b0) * v(dvdd)
Bt1 t1_src 0 V = v(b1) * v(dvdd)
Bt2 t2_src 0 V = v(b2) * v(dvdd)
Bt3 t3_src 0 V = v(b3) * v(dvdd)
Bt4 t4_src 0 V = v(b4) * v(dvdd)
Bts ts_src 0 V = v(bs) * v(dvdd)
Rt0 t0_src t0 100
Rt1 t1_src t1 100
Rt2 t2_src t2 100
Rt3 t3_src t3 100
Rt4 t4_src t4 100
Rts ts_src ts 100

Xdac vdd 0 dvdd outp outn ibtrim pdh t0 t1 t2 t3 t4 ts stim_trim_dac

.control
* Every code of each sign in one session, so that a mismatch sample keeps its
* draw. A line is written only for an operating point that ran.
echo "# sign code outp_a outn_a" > dac.txt
foreach sign 0 1
  alter vbs dc = $sign
  foreach b4 0 1
    alter vb4 dc = $b4
    foreach b3 0 1
      alter vb3 dc = $b3
      foreach b2 0 1
        alter vb2 dc = $b2
        foreach b1 0 1
          alter vb1 dc = $b1
          foreach b0 0 1
            alter vb0 dc = $b0
            destroy all
            op
            if length(i(vmeter_p)) = 1
              let code = 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
              echo "$sign $&code $&i(vmeter_p) $&i(vmeter_n)" >> dac.txt
            end
          end
        end
      end
    end
  end
end
.endc
.end
