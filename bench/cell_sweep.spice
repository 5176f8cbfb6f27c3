hairline-vref cell_sweep: zero-TC voltage of one core cell
* ------------------------------------------------------------------------------
* cell_sweep.spice : one cell's output and slope against its sizes
* ------------------------------------------------------------------------------

* ---- Parameters --------------------------------------------------------------
.param    length_p = 0.13u
.param    length_n = 0.16u
.param    fingers  = 1

* ---- Cell ----------------------------------------------------------------------
* The leaker sees a fixed 0.2 V across it, as under the cascode. Its current is
* copied into the NMOS, whose drain is held 0.4 V above its gate so that the
* cell is judged in saturation, apart from the stack's own VDS.
Vsupply   vdd       0         1.2
xleak     drain     vdd       vdd       vdd       sg13_lv_pmos w=10u l={length_p} ng=2 m=1
Vdrain    drain     0         1.0
Fcopy     0         top       Vdrain    1
Eshift    shifted   0         top       0         1
Voffset   shifted   gate      0.4
xdiode    top       gate      0         0         sg13_lv_nmos w={fingers * 0.15u} l={length_n} ng={fingers} m=1

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
echo "cell lp_m ln_m fingers v27_v slope_uv_per_k"
foreach lp 0.13e-6 0.3e-6 1e-6 3e-6
  foreach ln 0.13e-6 0.16e-6 0.2e-6 0.35e-6
    foreach count 1 3 10 30 100 300
      alterparam length_p=$lp
      alterparam length_n=$ln
      alterparam fingers=$count
      reset
      option temp=0
      op
      set cold = $&v(gate)
      option temp=70
      op
      set hot = $&v(gate)
      option temp=27
      op
      let drift = ($hot - $cold) / 70 * 1e6
      echo "cell $lp $ln $count $&v(gate) $&drift"
    end
  end
end
.endc
.end
