// Random-jitter estimate tests
#include "rjitter.hpp"
#include "wrdata.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>

static int failures = 0;

static void check(bool condition, const char* what)
{
    std::cout << (condition ? "pass: " : "FAIL: ") << what << "\n";
    if (!condition)
        ++failures;
}

static bool near(double a, double b, double tolerance) { return std::abs(a - b) <= tolerance; }

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_rjitter CASES\n";
        return 2;
    }
    const std::string cases = argv[1];
    const double period = 200e-12;

    // Pair edges and sum a kick's shift
    std::vector<double> input, output;
    for (int k = 0; k < 10; ++k)
        input.push_back(30e-12 + k * period);
    for (int k = 0; k < 9; ++k)
        output.push_back(input[k] + 250e-12 + (k == 5 ? 1e-12 : 0) + (k == 6 ? 0.5e-12 : 0));
    const auto delays = cycle_delays(input, output, period);
    check(delays.count(1) && near(delays.at(1), 50e-12, 1e-15), "first output edge pairs with the latest input edge");
    check(near(kick_shift(delays, 6, 2), 1.5e-12, 1e-16), "kick shift sums the edge in flight and the next");
    std::map<int, double> drifting;
    for (int c = 0; c < 10; ++c)
        drifting[c] = 50e-12 + c * 0.1e-12 + (c == 4 ? 1e-12 : 0);
    check(near(kick_shift(drifting, 4, 2), 1e-12, 1e-16), "a kick shift is taken against the run's drift");
    check(near(return_error(drifting, 2, 4, 2), 0, 1e-16), "a steady drift is no failure to return");
    bool thrown = false;
    try { kick_shift(delays, 20, 2); } catch (const InputError&) { thrown = true; }
    check(thrown, "a kick past the data fails");
    thrown = false;
    try { cycle_delays(input, {1e-12}, period); } catch (const InputError&) { thrown = true; }
    check(thrown, "an output edge ahead of every input edge fails");

    // Integrate a flat and a 1/f spectrum
    check(near(integrate_power_law({1e6, 1e7, 1e8}, {1e-30, 1e-30, 1e-30}, 1e6, 1e8), 99e6 * 1e-30, 1e-33),
          "flat spectrum integrates to its width");
    check(near(integrate_power_law({1e6, 1e8}, {1e-28, 1e-30}, 1e6, 1e8), 1e-22 * std::log(100), 1e-26),
          "1/f spectrum integrates to its log");
    thrown = false;
    try { integrate_power_law({2e6, 1e8}, {1, 1}, 1e6, 1e8); } catch (const InputError&) { thrown = true; }
    check(thrown, "a spectrum short of the band fails");

    // Interpolate a sensitivity around the cycle
    const std::vector<std::pair<double, double>> points{{10e-12, 1.0}, {30e-12, 3.0}, {190e-12, -1.0}};
    check(near(periodic_interpolate(points, 20e-12, period), 2.0, 1e-9), "sensitivity interpolates between kicks");
    check(near(periodic_interpolate(points, 0, period), 0.0, 1e-9), "sensitivity wraps around the cycle");
    check(near(periodic_interpolate(points, 210e-12, period), 1.0, 1e-9), "a phase past the period wraps");

    // Find a node's edges and their windows
    std::vector<double> time, value;
    for (int i = 0; i <= 400; ++i) {
        const double t = i * 1e-12;
        time.push_back(t);
        value.push_back(t < 50e-12 ? 0 : t < 60e-12 ? 0.07 * (t - 50e-12) * 1e12 : t < 150e-12 ? 0.7
                        : t < 160e-12 ? 0.7 - 0.07 * (t - 150e-12) * 1e12 : 0);
    }
    const auto edges = node_edges(time, value, 0, period, 0.7);
    check(edges.size() == 2 && edges[0].rising && !edges[1].rising, "a node rises and falls once a cycle");
    check(edges.size() == 2 && near(edges[0].middle, 55e-12, 0.01e-12) && near(edges[0].from, 49e-12, 0.01e-12) &&
              near(edges[0].to, 61e-12, 0.01e-12),
          "an edge window spans its 20 to 80% swing and half as much again");

    // Fail a kick that does not return, from the case file
    std::map<int, double> stuck;
    {
        std::ifstream file(cases + "/rjitter_no_return.txt");
        std::string line;
        while (std::getline(file, line)) {
            if (line.empty() || line[0] == '#')
                continue;
            std::istringstream words(line);
            int cycle;
            double delay;
            if (words >> cycle >> delay)
                stuck[cycle] = delay * 1e-12;
        }
    }
    check(stuck.size() == 16, "the case of a kick that does not return is read");
    thrown = false;
    try { check_return(stuck, 5, 7, 2, 0.05e-12); } catch (const InputError&) { thrown = true; }
    check(thrown, "a kick that does not return fails");
    std::map<int, double> settled = stuck;
    for (int c = 9; c < 16; ++c)
        settled[c] = settled[6];
    thrown = false;
    try { check_return(settled, 5, 7, 2, 0.05e-12); } catch (const InputError&) { thrown = true; }
    check(!thrown, "a kick that returns passes");

    // Reject a garbled table
    const char* path = "/tmp/test_rjitter_kicks.txt";
    if (FILE* file = std::fopen(path, "w")) {
        std::fputs("k00 mid_p zero 4 7 0.2 2 -\n", file);
        std::fclose(file);
    }
    thrown = false;
    try { read_kicks(path); } catch (const InputError&) { thrown = true; }
    check(thrown, "a garbled kick table fails");
    std::remove(path);

    std::cout << (failures ? "rjitter tests failed\n" : "rjitter tests passed\n");
    return failures ? 1 : 0;
}
