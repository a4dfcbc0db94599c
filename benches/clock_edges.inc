* ----------------------------------------------------------------------------
* clock_edges.inc     Ring clock rises between two times
* ----------------------------------------------------------------------------

* Included inside a .control section after a transient. The including deck
* sets t_from and t_to (s) and the .csparam half_l, and gets edges, the rises
* of v(xdut.clk_ring) through half_l after t_from and up to t_to, at most 40.
* edges stays 0 unless t_from is positive and t_to lies after it.
let edges = 0
if t_from gt 0
  if t_to gt t_from
    let k = 1
    while k le 40
      let t_edge = -1
      meas tran t_edge when v(xdut.clk_ring)=$&half_l rise=$&k td=$&t_from
      if t_edge le t_from
        break
      end
      if t_edge gt t_to
        break
      end
      let edges = edges + 1
      let k = k + 1
    end
  end
end
