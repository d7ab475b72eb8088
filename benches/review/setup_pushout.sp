* Setup push-out of sg13g2_dfrbpq_1
* make review writes @PDK_ROOT@ out and puts the kit's .spiceinit beside the deck.
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25

* offset in ps from D 50% to the second CLK rise
.param vdd=1.2 offset=500 dfrom=0 dto=1.2 tedge=1.5n tramp=100p

xdut Q CLK D RESET_B VDD VSS sg13g2_dfrbpq_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
vreset RESET_B 0 {vdd}

* The first clock edge loads the opposite state, so Q toggles on the second.
vclk CLK 0 pwl(0 0 0.1n 0 0.2n {vdd} 0.6n {vdd} 0.7n 0 1.45n 0 1.55n {vdd})
vd D 0 pwl(0 {dfrom} {tedge-offset*1p-tramp/2} {dfrom} {tedge-offset*1p+tramp/2} {dto})

* four D input loads
cload Q 0 5.68f

.options noinit

.control
set noaskquit
save v(q) v(clk) v(d)

foreach dto 1.2 0
  let rising = $dto gt 0.6
  let dfrom = 1.2 - $dto
  alterparam dto = $dto
  alterparam dfrom = $&dfrom
  if rising
    echo edge D rise Q rise
  else
    echo edge D fall Q fall
  end
  echo point offset_ps captured clk_to_q_ps

  * walk the offset down, dividing the step by ten after each miss
  let step = 10
  let offset = 500
  let limit = 500
  let settled = 0
  let limit_cq = 0
  let offset10 = 0
  let offset10_cq = 0
  while step gt 0.005
    alterparam offset = $&offset
    reset
    tran 2p 3n
    let qend = v(q)[length(v(q)) - 1]
    let captured = (qend gt 0.6) eq rising
    set qfinal = "$&qend"
    set hit = "$&captured"
    set cqps = 0
    if captured
      if rising
        meas tran cq trig v(clk) val=0.6 td=1.4n rise=1 targ v(q) val=0.6 td=1.4n rise=1
      else
        meas tran cq trig v(clk) val=0.6 td=1.4n rise=1 targ v(q) val=0.6 td=1.4n fall=1
      end
      let cq_ps = cq * 1e12
      set cqps = "$&cq_ps"
    end

    * Keep the sweep state in the const plot, because every tran plot is destroyed.
    setplot const
    destroy all
    let captured = $hit
    let cq_ps = $cqps
    if captured
      echo point $&offset yes $&cq_ps
      if settled eq 0
        let settled = cq_ps
      end
      if offset10 eq 0 and cq_ps gt 1.1 * settled
        let offset10 = offset
        let offset10_cq = cq_ps
      end
      let limit = offset
      let limit_cq = cq_ps
      if step gt 5 and cq_ps gt 1.03 * settled
        let step = 1
      end
      let offset = offset - step
    else
      echo point $&offset no - qend $qfinal
      let step = step / 10
      let offset = limit - step
    end
  end

  echo summary settled_ps $&settled
  echo summary limit_ps $&limit clk_to_q_ps $&limit_cq
  echo summary push10_ps $&offset10 clk_to_q_ps $&offset10_cq
  let margin = offset10 - limit
  echo summary push10_minus_limit_ps $&margin
end
.endc
.end
