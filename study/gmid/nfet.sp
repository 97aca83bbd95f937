* ------------------------------------------------------------------------------
* nfet.sp                  gm/ID sweep of the kit's 1.8 V NMOS
* ------------------------------------------------------------------------------
* The make target puts the title and the corner's .lib line in front of this
* deck. The kit's models are binned and the bin is chosen when the circuit is
* set up, so every size is an instance of its own and no W or L is altered.
*
* gm is the model's own, taken against the device's internal gate-source
* voltage. At W = 1 um, L = 0.15 um, |VDS| = 0.9 V and |VGS| = 1.8 V (tt,
* 27 C) the slope of ID at the terminals is 5 % lower.
*
* cdd_w is the intrinsic drain capacitance, junctions and overlap aside. It
* grows as a source nears the knee of its output curve, where the first sizing
* left M4's at 40 fF at ss_cold_rchi and 9 fF at ff_hot_rclo. cdg_w is the
* drain's share of the gate charge, through which the drain current leads
* the gate voltage by a right-half-plane zero at gm/Cdg. The pair of one
* sizing carried 118 fF of it, a zero at 152 MHz.

vgate             gate             0  0
vdrain            drain            0  0.9

* ==== Devices =================================================================
* Names give W in um and L in nm, as the sweep's lists do.

xw1_l150    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.15  W=1  nf=1
xw1_l180    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.18  W=1  nf=1
xw1_l250    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.25  W=1  nf=1
xw1_l350    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.35  W=1  nf=1
xw1_l500    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.5   W=1  nf=1
xw1_l750    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.75  W=1  nf=1
xw1_l1000   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=1     W=1  nf=1
xw1_l1500   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=1.5   W=1  nf=1
xw1_l2000   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=2     W=1  nf=1
xw1_l3000   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=3     W=1  nf=1
xw1_l4000   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=4     W=1  nf=1
xw2_l150    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.15  W=2  nf=1
xw2_l180    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.18  W=2  nf=1
xw2_l250    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.25  W=2  nf=1
xw2_l350    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.35  W=2  nf=1
xw2_l500    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.5   W=2  nf=1
xw2_l750    drain gate 0 0  sky130_fd_pr__nfet_01v8  L=0.75  W=2  nf=1
xw2_l1000   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=1     W=2  nf=1
xw2_l1500   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=1.5   W=2  nf=1
xw2_l2000   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=2     W=2  nf=1
xw2_l3000   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=3     W=2  nf=1
xw2_l4000   drain gate 0 0  sky130_fd_pr__nfet_01v8  L=4     W=2  nf=1

* ==== Sweep ===================================================================
* A parameter that was not saved still reads, as its last value alone, so each
* column is held to the sweep's length. A column that cannot be formed only
* prints an error and ngspice still exits 0, so make fails on any error in the
* log. wrdata appends, and the run starts in an empty folder.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
set widths  = ( 1 2 )
set lengths = ( 150 180 250 350 500 750 1000 1500 2000 3000 4000 )
set device  = msky130_fd_pr__nfet_01v8

* Parameters to keep
foreach w $widths
  foreach l $lengths
    foreach parameter id gm gds cgg vth cdd cdg
      save @m.xw{$w}_l{$l}.{$device}[{$parameter}]
    end
  end
end
save gate drain

* Temperature, VDS, then VGS
* The temperature and drain voltage set here give the same table, bit for
* bit, as a fresh run at .temp and with that drain source.
foreach celsius -40 27 125
  option temp=$celsius
  foreach vds 0.9 0.2
    alter vdrain dc = $vds
    dc vgate 0 1.8 0.01

    * Columns of each device
    foreach w $widths
      foreach l $lengths
        set m = @m.xw{$w}_l{$l}.{$device}
        let vgs_v     = abs(v(gate))
        let temp_c    = $celsius + 0 * vgs_v
        let width_um  = $w + 0 * vgs_v
        let length_um = $l / 1000 + 0 * vgs_v
        let vds_v     = abs(v(drain))
        let id_w      = abs({$m}[id]) / $w
        let gm_id     = {$m}[gm] / abs({$m}[id])
        let gm_gds    = {$m}[gm] / {$m}[gds]
        let cgg_w     = abs({$m}[cgg]) / $w
        let vth_v     = abs({$m}[vth])
        let cdd_w     = abs({$m}[cdd]) / $w
        let cdg_w     = abs({$m}[cdg]) / $w

        if length(id_w) <> 181 | length(gm_id) <> 181 | length(gm_gds) <> 181 | length(cgg_w) <> 181 | length(vth_v) <> 181 | length(cdd_w) <> 181 | length(cdg_w) <> 181
          echo Error: xw{$w}_l{$l} is not 181 points long at $celsius C and VDS $vds V
          quit 1
        end
        wrdata gmid.txt temp_c width_um length_um vds_v vgs_v id_w gm_id gm_gds cgg_w vth_v cdd_w cdg_w
      end
    end
  end
end
.endc

.end
