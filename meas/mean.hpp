// Window mean
#pragma once

#include <vector>

// Mean of a sampled signal over [from, to], by the trapezoid rule on the samples
double window_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to);
