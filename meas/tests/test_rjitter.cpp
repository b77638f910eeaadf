// Random-jitter estimate tests
#include "rjitter.hpp"
#include "wrdata.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>

static int failures = 0;

static void check(bool condition, const char* what)
{
    std::cout << (condition ? "pass: " : "FAIL: ") << what << "\n";
    if (!condition)
        ++failures;
}

static bool near(double a, double b, double tolerance) { return std::abs(a - b) <= tolerance; }

int main()
{
    const double period = 200e-12;

    // Pair edges and sum a kick's shift
    std::vector<double> input, output;
    for (int k = 0; k < 10; ++k)
        input.push_back(30e-12 + k * period);
    for (int k = 0; k < 9; ++k)
        output.push_back(input[k] + 250e-12 + (k == 5 ? 1e-12 : 0) + (k == 6 ? 0.5e-12 : 0));
    const auto delays = cycle_delays(input, output, period);
    check(delays.count(1) && near(delays.at(1), 50e-12, 1e-15), "first output edge pairs with the latest input edge");
    check(near(kick_shift(delays, 50e-12, 7, 2), 1.5e-12, 1e-16), "kick shift sums the edge in flight and the next");
    check(near(kick_shift(delays, 50e-12, 8, 2), 0.5e-12, 1e-16), "a later kick sees only its own cycles");
    bool thrown = false;
    try { kick_shift(delays, 50e-12, 20, 2); } catch (const InputError&) { thrown = true; }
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

    // Weight slices by their own densities, with copies adding in power
    const double q = 0.2e-15, width = 40e-12;
    std::vector<Kick> kicks{{"a0", "stage", 0, 3, q, 4, ""}, {"a1", "stage", 1, 5, q, 4, ""},
                            {"b0", "bias", 0, 7, q, 1, ""}, {"h", "bias", 0, 9, q / 2, 1, "b0"}};
    std::map<std::string, double> shifts{{"a0", 1e-12}, {"a1", -0.5e-12}, {"b0", 2e-12}, {"h", 1e-12}};
    std::vector<NoisePoint> noise;
    for (double f : {1e6, 1e8}) {
        noise.push_back({"stage", 0, f, 1e-12});
        noise.push_back({"stage", 1, f, 3e-12});
        noise.push_back({"bias", 0, f, 1e-12});
    }
    const auto groups = group_jitter(kicks, shifts, noise, width, 1e6, 1e8);
    const double stage = 1e-12 / q * width * 1e-12 - 0.5e-12 / q * width * 3e-12;
    const double bias = 2e-12 / q * width * 1e-12;
    check(groups.size() == 2 && groups[0].group == "stage", "twin kicks make no group");
    check(near(groups[0].jitter_psd[0], 4 * stage * stage, 1e-6 * 4 * stage * stage),
          "slices add in amplitude, copies in power, with the sign kept");
    check(near(groups[1].variance, bias * bias * 99e6, 1e-6 * bias * bias * 99e6), "bias group integrates");
    noise.pop_back();
    thrown = false;
    try { group_jitter(kicks, shifts, noise, width, 1e6, 1e8); } catch (const InputError&) { thrown = true; }
    check(thrown, "a missing bias point fails");

    // Reject a garbled table
    const char* path = "/tmp/test_rjitter_kicks.txt";
    if (FILE* file = std::fopen(path, "w")) {
        std::fputs("a0 stage zero 3 0.2 4 -\n", file);
        std::fclose(file);
    }
    thrown = false;
    try { read_kicks(path); } catch (const InputError&) { thrown = true; }
    check(thrown, "a garbled kick table fails");
    std::remove(path);

    std::cout << (failures ? "rjitter tests failed\n" : "rjitter tests passed\n");
    return failures ? 1 : 0;
}
