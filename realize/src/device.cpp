// Where the kit's nmosHV/pmosHV PCells put their shapes, for placement and routing. realize.py compares this
// model with the PCell it instantiates and stops on any difference.
#include "internal.hpp"

namespace neguard::realize {

DeviceModel device_model(const sticks::Device& d, Coord x0, Coord y0) {
  using P = PcellConst;
  DeviceModel m;
  const Coord wf = d.w / d.ng;
  m.sd_pitch = d.l + P::sd_len;
  const Coord sd_ext = P::gate_to_activ;  // Activ edge to gate = gate to the far Activ edge
  m.activ = Box(x0, y0, x0 + d.ng * m.sd_pitch + 2 * sd_ext - P::sd_len, y0 + wf);
  for (int k = 0; k <= d.ng; ++k) {
    Coord x = x0 + P::sd_edge + k * m.sd_pitch;
    m.sd_metal.push_back(Box(x, y0, x + P::sd_width, y0 + wf));
  }
  for (int k = 0; k < d.ng; ++k) {
    Coord x = x0 + P::gate_to_activ + k * m.sd_pitch;
    m.gates.push_back(Box(x, y0 - P::endcap, x + d.l, y0 + wf + P::endcap));
  }
  if (d.pcell == "pmosHV") {
    m.psd = Box(m.activ.x0 - P::psd_x, m.activ.y0 - P::psd_y, m.activ.x1 + P::psd_x, m.activ.y1 + P::psd_y);
    m.nwell = m.activ.bloated(P::nwell);
    m.tgo = m.nwell;
  } else {
    m.tgo = Box(m.activ.x0 - P::tgo_x, m.activ.y0 - P::tgo_y, m.activ.x1 + P::tgo_x, m.activ.y1 + P::tgo_y);
  }
  return m;
}

}  // namespace neguard::realize
