* SEQUENCE CHECK
* Included in the .control section of a converter deck after its run. The deck must save
* v(vdd), v(clk), v(rst_n), v(pd), v(drdy) and v(xadc.p1).
let sequence_half = mean(v(vdd)) / 2
let sequence_points = length(time)
let sequence_end = time[sequence_points - 1]
let sequence_times = time[1, sequence_points - 1]
let sequence_limit = 100e-9

* RISING EDGES
* A rise is a sample above half the supply whose predecessor is not.
let clk_high = v(clk) gt sequence_half
let drdy_high = v(drdy) gt sequence_half
let p1_high = v(xadc.p1) gt sequence_half
let pd_high = v(pd) gt sequence_half
let clk_rises = clk_high[1, sequence_points - 1] gt clk_high[0, sequence_points - 2]
let drdy_rises = drdy_high[1, sequence_points - 1] gt drdy_high[0, sequence_points - 2]
let p1_rises = p1_high[1, sequence_points - 1] gt p1_high[0, sequence_points - 2]
let pd_rises = pd_high[1, sequence_points - 1] gt pd_high[0, sequence_points - 2]
let pd_falls = pd_high[0, sequence_points - 2] gt pd_high[1, sequence_points - 1]

* CLOCK EDGES FROM THE RESET RELEASE
meas tran sequence_release when v(rst_n)=sequence_half rise=1
let edge_count = floor(mean(clk_rises * (sequence_times gt sequence_release)) * (sequence_points - 1) + 0.5)
let clock_edges = vector(edge_count)
let edge = 1
while edge le edge_count
  meas tran clock_edge when v(clk)=sequence_half rise=$&edge td=$&sequence_release
  let clock_edges[edge - 1] = clock_edge
  let edge = edge + 1
end

* SEGMENTS
* The count of CLK edges starts at the release of RST_N and again at every fall of PD, and
* each count ends where PD rises.
let fall_count = floor(mean(pd_falls * (sequence_times gt sequence_release)) * (sequence_points - 1) + 0.5)
* One spare entry each, because a vector of one is a scalar that cannot be indexed
let segment_starts = vector(fall_count + 2)
let segment_ends = vector(fall_count + 2)
let segment_edges = vector(fall_count + 2)
let segment_starts[0] = sequence_release
let segment = 1
while segment le fall_count
  meas tran pd_fall when v(pd)=sequence_half fall=$&segment td=$&sequence_release
  let segment_starts[segment] = pd_fall
  let segment = segment + 1
end
let segment = 0
while segment le fall_count
  let segment_start = segment_starts[segment]
  let segment_ends[segment] = sequence_end
  let later_rises = floor(mean(pd_rises * (sequence_times gt segment_start)) * (sequence_points - 1) + 0.5)
  if later_rises gt 0
    meas tran pd_rise when v(pd)=sequence_half rise=1 td=$&segment_start
    let segment_ends[segment] = pd_rise
  end
  let segment_edges[segment] = floor(mean(clock_edges lt segment_start) * edge_count + 0.5)
  let segment = segment + 1
end

* Every 50th edge of a segment that leaves the whole window inside the run must raise DRDY.
let expected_count = 0
let segment = 0
while segment le fall_count
  let edge = segment_edges[segment] + 50
  while edge le edge_count
    if clock_edges[edge - 1] lt segment_ends[segment]
      if clock_edges[edge - 1] + sequence_limit le sequence_end
        let expected_count = expected_count + 1
      end
    end
    let edge = edge + 50
  end
  let segment = segment + 1
end

* DRDY RISES
* A rise in power-down belongs to no segment and is an error.
let drdy_count = floor(mean(drdy_rises) * (sequence_points - 1) + 0.5)
let good_count = 0
let p1_errors = 0
let last_edge = 0
let last_drdy = sequence_release
let rise = 1
while rise le drdy_count
  meas tran drdy_time when v(drdy)=sequence_half rise=$&rise
  let edge = floor(mean(clock_edges lt drdy_time) * edge_count + 0.5)
  let holder = -1
  let segment = 0
  while segment le fall_count
    if drdy_time gt segment_starts[segment]
      if drdy_time lt segment_ends[segment]
        let holder = segment
      end
    end
    let segment = segment + 1
  end
  let lag = 1
  if edge gt 0
    let lag = drdy_time - clock_edges[edge - 1]
  end
  let placed = 0
  let bound = last_drdy
  if holder ge 0
    let relative = edge - segment_edges[holder]
    if segment_starts[holder] gt bound
      let bound = segment_starts[holder]
    end
    if relative gt 0
      if relative % 50 = 0
        if lag le sequence_limit
          if edge ne last_edge
            let placed = 1
          end
        end
      end
    end
  end
  if placed
    let good_count = good_count + 1
    let last_edge = edge
  else
    let drdy_us = drdy_time * 1e6
    echo "sequence error: DRDY rise $&rise at $&drdy_us us follows CLK edge $&edge"
  end

  * Phase 1 of every bit, bit 10 included, since the rise before or the start of the segment
  let p1_count = floor(mean(p1_rises * (sequence_times gt bound) * (sequence_times le drdy_time)) * (sequence_points - 1) + 0.5)
  if p1_count ne 10
    let p1_errors = p1_errors + 1
    echo "sequence error: P1 rises $&p1_count times before DRDY rise $&rise"
  end
  let last_drdy = drdy_time
  let rise = rise + 1
end

* ERROR COUNT
* Rises off their edge, 50th edges without a rise and conversions with the wrong bit count
let missing_count = expected_count - good_count
if missing_count lt 0
  let missing_count = 0
end
if missing_count gt 0
  echo "sequence error: $&missing_count of $&expected_count DRDY rises missing"
end
* Naming every input again voids the figure when one of them was not saved.
let sequence_inputs = length(v(vdd)) + length(v(clk)) + length(v(rst_n)) + length(v(pd)) + length(v(drdy)) + length(v(xadc.p1))
let sequence_errors = (drdy_count - good_count) + missing_count + p1_errors + 0 * sequence_inputs
echo "sequence_edges = $&edge_count"
echo "sequence_errors = $&sequence_errors"
