* ------------------------------------------------------------------------------
* res_xhigh_po_tc.spice    Poly resistor with its body temperature coefficient
* ------------------------------------------------------------------------------
* This is the kit's sky130_fd_pr__res_xhigh_po and its 0.69 um wrapper under
* the project's names. The kit writes the body as a resistor whose value is an
* equation of its terminal voltages. ngspice turns such a resistor into a
* behavioural source and drops the model's tc1 and tc2 (the kit's issue
* "ngspice does not apply tc1, tc2 to resistors with equation for r"), so the
* kit's resistor reads the same at every temperature. Here the kit's body
* coefficients multiply the body equation through temper, and the body's model
* carries none. The heads keep their model, whose coefficients ngspice applies.
* The voltage and substrate terms and every mismatch term are the kit's.
* The coefficients are referred to 25 C, so at 27 C the corrected resistor
* reads 0.5 % below the kit's.
*
* The kit's own name cannot be kept, because signoff reads the kit's models
* first and ngspice ignores a later definition of the same subcircuit.
*
* The subcircuit is copied from the SkyWater SKY130 model library, Copyright
* 2020 The SkyWater PDK Authors, under the Apache License, Version 2.0.

* ==== Resistor ================================================================

.subckt trillage_res_xhigh_po r0 r1 sub mult=1
+ w = 1  l = 1

* Effective length and width
.param leff     = {l-0.0592}
+      weff     = {w-0.056+2*sw_polycd}

* Voltage coefficient
+      bp2      = -0.1228
+      bq2      = 1.304
+      bp22     = -0.2874
+      bp23     = 0.5252

* Substrate coefficient
+      sub1     = 1.2
+      sub2     = 41.26e-3
+      sub3     = 8.697e-3
+      sub4     = 24
+      sub5     = 39.86

* Temperature coefficient of the body
+      tc1body  = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
+      tc2body  = 2.7e-6
+      tnombody = 25

* Head and body with mismatch
+      rhead0   = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
+      rbody0   = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
+      Efac     = {1/leff*(1+bp22/w+bp23*min(0.2,leff-0.5)*log(leff/w))}
+      rhead    = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+      rbody    = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}

rend1  r0 t1  reshead  r = {rhead}
rend2  t2 r1  reshead  r = {rhead}
xc0    r0 sub sky130_fd_pr__model__parasitic__cap_p2ps  w = {weff} l = {l+2.08} m = 0.5
xc1    r1 sub sky130_fd_pr__model__parasitic__cap_p2ps  w = {weff} l = {l+2.08} m = 0.5

rbody  t1 t2  resbody  r = {rbody*(1+tc1body*(temper-tnombody)+tc2body*(temper-tnombody)**2)*
+ (1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*
+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5))}

.model resbody r
.model reshead r  tc1 = -4.3e-4  tc2 = -1.3e-5  tnom = 25

.ends trillage_res_xhigh_po

* ==== Wrapper of width 0.69 um ================================================

.subckt trillage_res_xhigh_po_0p69 r0 r1 sub mult=1 l=1
x0  r0 r1 sub  trillage_res_xhigh_po  l = l  w = 0.69  mult = mult
.ends trillage_res_xhigh_po_0p69
