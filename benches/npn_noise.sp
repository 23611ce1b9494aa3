npn_cell noise-parameter bench
* written per density by lawvce sweep from this template; @NAME@ fields are filled in
.lib cornerHBT.lib @CORNER@
.include @NETLIST@
.temp @TEMP@
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* base tee and source termination
* The bias sources float in the signal path instead of sitting behind a 1 F
* coupling capacitor. At GHz such a capacitor stamps 1e10 S beside the
* device's mS, which cost 1 % of the open-termination density in double precision.
lbase tee_b 0 1
vbe bias_b tee_b dc @VBE_FIRST@
vsb bias_b b dc 0
rterm src term 1e-3 noisy=0
lterm term tee_b 1e-30
vsrc src 0 dc 0 ac 1

* collector tee and noiseless load
lcollector out 0 1
vce bias_c out dc @VCE_REFERENCE@
vsc bias_c c dc 0
rload out drive 50 noisy=0
vdrive drive 0 dc 0 ac 0

@CELLS@

.control
set num_threads=1
set numdgt=15
set sqrnoise

* bias search
* Vectors are kept in the const plot, because every op makes a new current
* plot and a vector made there is lost at the next analysis.
setplot const
let target = @TARGET@
let step = 0
let state = 0
let v0 = 0
let f0 = 0
let v1 = 0
let f1 = 0
let vnext = 0
let ic = 0
while step < @STEPS@
  let step = step + 1
  if step = 1
    let vnext = @VBE_FIRST@
  end
  if step = 2
    let vnext = @VBE_SECOND@
  end
  if step > 2
    if f1 = f0
      let state = 2
      break
    end
    let vnext = v1 - f1 * (v1 - v0) / (f1 - f0)
    if vnext > v1 + @VBE_STEP@
      let vnext = v1 + @VBE_STEP@
    end
    if vnext < v1 - @VBE_STEP@
      let vnext = v1 - @VBE_STEP@
    end
    if vnext > @VBE_HIGH@
      let vnext = @VBE_HIGH@
    end
    if vnext < @VBE_LOW@
      let vnext = @VBE_LOW@
    end
  end
  alter vbe dc = vnext
  op
  set run = $curplot
  setplot const
  if $sim_status <> 0
    let state = 3
    break
  end
  let ic = {$run}.i(vsc)
  destroy $run
  let v0 = v1
  let f0 = f1
  let v1 = vnext
  if ic <= 0
    let state = 4
    break
  end
  let f1 = ln(ic / target)
  if abs(ic / target - 1) <= @TOLERANCE@
    let state = 1
    break
  end
end
let search_steps = step
let search_state = state
let search_vbe = v1
let search_ic = ic
echo "block = search"
print search_steps search_state search_vbe search_ic

* bias points
if state = 1
  alter vbe dc = v1
@POINTS@
end
echo "block = end"
.endc
.end
