// Loop bandwidth
#pragma once

#include <string>

#include "tables.hpp"

namespace dll {

struct Bandwidth {
    int points = 0;
    double min_mhz = 0;
    double max_mhz = 0;
    double ratio = 0;
    std::string where_min;
    std::string where_max;
};

// Bandwidth over every band and lock point inside the window, for inputs from f_low to f_high
Bandwidth loop_bandwidth(const Tables& tables, double f_low_ghz, double f_high_ghz);

}  // namespace dll
