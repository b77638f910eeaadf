// Loop bandwidth
#include "bandwidth.hpp"

#include <cmath>
#include <cstdio>

namespace dll {

Bandwidth loop_bandwidth(const Tables& tables, double f_low_ghz, double f_high_ghz)
{
    Bandwidth result;
    const int steps = static_cast<int>(std::lround((window_fast_v - window_slow_v) / 0.001));
    for (int band = 0; band < band_count; ++band) {
        for (int step = 0; step <= steps; ++step) {
            const double vctrl = window_slow_v + 0.001 * step;
            const double delay_ps = tables.line.delay(band, vctrl);
            if (delay_ps <= 0)
                continue;
            const double f_in_ghz = 1000 / delay_ps;
            if (f_in_ghz < f_low_ghz || f_in_ghz > f_high_ghz)
                continue;

            // f_bw = Icp (dD/dV) / (2 pi C D), which comes out in MHz from uA, ps/V, pF and ps
            const double icp_ua = (tables.pump.up(band, vctrl) + tables.pump.dn(band, vctrl)) / 2;
            const double gain_ps_per_v = std::fabs(tables.line.slope(band, vctrl));
            const double bw_mhz = icp_ua * gain_ps_per_v / (2 * M_PI * tables.blocks.cloop_pf * delay_ps);

            char where[80];
            std::snprintf(where, sizeof where, "band %d at %.3f V (%.2f GHz)", band, vctrl, f_in_ghz);
            if (result.points == 0 || bw_mhz < result.min_mhz) {
                result.min_mhz = bw_mhz;
                result.where_min = where;
            }
            if (result.points == 0 || bw_mhz > result.max_mhz) {
                result.max_mhz = bw_mhz;
                result.where_max = where;
            }
            result.ratio = std::max(result.ratio, bw_mhz / (f_in_ghz * 1e3));
            ++result.points;
        }
    }
    return result;
}

}  // namespace dll
