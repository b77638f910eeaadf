// Loop tables
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace dll {

namespace {

struct TextFile {
    std::string path;
    std::vector<std::pair<int, std::string>> lines;
};

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool parse_number(const std::string& word, double& value)
{
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end != word.c_str() && *end == '\0' && std::isfinite(value);
}

[[noreturn]] void fail(const std::string& path, int line, const std::string& message)
{
    std::ostringstream text;
    text << path;
    if (line > 0)
        text << ":" << line;
    text << ": " << message;
    throw TableError(text.str());
}

// Read the stamp line and keep the other non-comment lines
TextFile read_stamped(const std::string& path, const Stamp& expected)
{
    std::ifstream input(path);
    if (!input)
        fail(path, 0, "cannot open the table");

    TextFile file{path, {}};
    std::string raw;
    int number = 0;
    bool stamped = false;
    while (std::getline(input, raw)) {
        ++number;
        const std::string line = trim(raw);
        if (line.empty())
            continue;
        if (!stamped) {
            const auto words = split(line);
            if (words.size() != 7 || words[0] != "#" || words[1] != "corner" || words[3] != "temp" ||
                words[5] != "run")
                fail(path, number, "the first line must be '# corner NAME temp T run RUN_ID'");
            double temp = 0;
            if (!parse_number(words[4], temp))
                fail(path, number, "unparsed temperature '" + words[4] + "'");
            if (words[2] != expected.corner)
                fail(path, number, "table of corner " + words[2] + ", expected " + expected.corner);
            if (words[6] != expected.run)
                fail(path, number, "table of run " + words[6] + ", expected " + expected.run);
            stamped = true;
            continue;
        }
        if (line[0] == '#')
            continue;
        file.lines.emplace_back(number, line);
    }
    if (!stamped)
        fail(path, 0, "empty table");
    return file;
}

std::vector<std::string> header_of(const TextFile& file)
{
    if (file.lines.empty())
        fail(file.path, 0, "no header line");
    return split(file.lines.front().second);
}

// Parse a header line and rows of numbers into the wanted columns
std::vector<std::vector<double>> read_columns(const TextFile& file, const std::vector<std::string>& wanted)
{
    if (file.lines.empty())
        fail(file.path, 0, "no header line");
    const auto header = split(file.lines.front().second);
    std::vector<size_t> index;
    for (const auto& name : wanted) {
        const auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end())
            fail(file.path, file.lines.front().first, "missing column " + name);
        index.push_back(static_cast<size_t>(found - header.begin()));
    }

    std::vector<std::vector<double>> rows;
    for (size_t i = 1; i < file.lines.size(); ++i) {
        const auto& [number, line] = file.lines[i];
        const auto words = split(line);
        if (words.size() != header.size())
            fail(file.path, number, "expected " + std::to_string(header.size()) + " numbers: '" + line + "'");
        std::vector<double> row;
        for (size_t k : index) {
            double value = 0;
            if (!parse_number(words[k], value))
                fail(file.path, number, "unparsed line: '" + line + "'");
            row.push_back(value);
        }
        rows.push_back(row);
    }
    if (rows.empty())
        fail(file.path, 0, "no rows");
    return rows;
}

void check_window(const std::string& path, const std::string& what, double low, double high)
{
    const double tolerance = 1e-6;
    if (low > window_slow_v + tolerance || high < window_fast_v - tolerance) {
        std::ostringstream text;
        text << what << " grid " << low << " to " << high << " V does not cover the control window "
             << window_slow_v << " to " << window_fast_v << " V";
        fail(path, 0, text.str());
    }
}

// Locate vctrl on a sorted grid: lower index and weight of the upper point
template <typename Point>
std::pair<size_t, double> locate(const std::vector<Point>& grid, double vctrl_v)
{
    if (grid.size() == 1 || vctrl_v <= grid.front().vctrl_v)
        return {0, 0.0};
    if (vctrl_v >= grid.back().vctrl_v)
        return {grid.size() - 2, 1.0};
    const auto upper = std::upper_bound(grid.begin(), grid.end(), vctrl_v,
                                        [](double v, const Point& point) { return v < point.vctrl_v; });
    const size_t low = static_cast<size_t>(upper - grid.begin()) - 1;
    const double span = grid[low + 1].vctrl_v - grid[low].vctrl_v;
    return {low, (vctrl_v - grid[low].vctrl_v) / span};
}

}  // namespace

void LineTable::load(const std::string& path, const Stamp& expected, bool measured_only)
{
    const auto file = read_stamped(path, expected);
    const auto rows = read_columns(file, {"band", "vctrl_v", "delay_ps", "passes"});
    for (auto& band : bands_)
        band.clear();

    for (const auto& row : rows) {
        const int band = static_cast<int>(std::lround(row[0]));
        if (band < 0 || band >= band_count || std::fabs(row[0] - band) > 1e-9)
            fail(path, 0, "band " + std::to_string(row[0]) + " outside 0 to 15");
        if (row[3] != 0 && row[3] != 1)
            fail(path, 0, "passes must be 0 or 1");
        const bool passes = row[3] == 1;
        if (passes && row[2] <= 0)
            fail(path, 0, "a passing point needs a positive delay");
        bands_[band].push_back({row[1], passes ? row[2] : 0.0, passes});
    }

    int held = 0;
    for (int band = 0; band < band_count; ++band) {
        auto& grid = bands_[band];
        if (grid.empty() && measured_only)
            continue;
        if (grid.empty())
            fail(path, 0, "band " + std::to_string(band) + " has no rows");
        ++held;
        std::sort(grid.begin(), grid.end(),
                  [](const LinePoint& a, const LinePoint& b) { return a.vctrl_v < b.vctrl_v; });
        for (size_t i = 1; i < grid.size(); ++i)
            if (grid[i].vctrl_v == grid[i - 1].vctrl_v)
                fail(path, 0, "band " + std::to_string(band) + " repeats a vctrl point");
        check_window(path, "band " + std::to_string(band) + " vctrl", grid.front().vctrl_v, grid.back().vctrl_v);
    }
    if (held == 0)
        fail(path, 0, "no band has rows");
}

const std::vector<LinePoint>& LineTable::grid(int band) const
{
    const auto& rows = bands_.at(band);
    if (rows.empty())
        throw MissingBand(band);
    return rows;
}

bool LineTable::passes(int band, double vctrl_v) const
{
    const auto& grid = this->grid(band);
    const auto [low, weight] = locate(grid, vctrl_v);
    if (grid.size() == 1)
        return grid[0].passes;
    return weight < 0.5 ? grid[low].passes : grid[low + 1].passes;
}

double LineTable::delay(int band, double vctrl_v) const
{
    const auto& grid = this->grid(band);
    if (!passes(band, vctrl_v))
        return -1.0;
    if (grid.size() == 1)
        return grid[0].delay_ps;
    const auto [low, weight] = locate(grid, vctrl_v);
    const auto& a = grid[low];
    const auto& b = grid[low + 1];

    // Hold the delay of the passing neighbour where the other passes no edge
    if (!a.passes)
        return b.delay_ps;
    if (!b.passes)
        return a.delay_ps;
    if (grid.size() < 3 || vctrl_v <= grid.front().vctrl_v || vctrl_v >= grid.back().vctrl_v)
        return a.delay_ps + weight * (b.delay_ps - a.delay_ps);

    // Blend the parabolas through the points on either side of the interval, so that the delay
    // and its slope stay continuous on a coarse grid, because the loop gain follows the slope
    const auto parabola = [&](size_t first, double& value) {
        const auto& p0 = grid[first];
        const auto& p1 = grid[first + 1];
        const auto& p2 = grid[first + 2];
        if (!p0.passes || !p1.passes || !p2.passes)
            return false;
        const double x = vctrl_v, x0 = p0.vctrl_v, x1 = p1.vctrl_v, x2 = p2.vctrl_v;
        value = p0.delay_ps * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)) +
                p1.delay_ps * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2)) +
                p2.delay_ps * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
        return true;
    };
    double left = 0, right = 0;
    const bool has_left = low >= 1 && parabola(low - 1, left);
    const bool has_right = low + 2 < grid.size() && parabola(low, right);
    if (has_left && has_right)
        return (1 - weight) * left + weight * right;
    if (has_left)
        return left;
    if (has_right)
        return right;
    return a.delay_ps + weight * (b.delay_ps - a.delay_ps);
}

bool LineTable::covers(int band, double vctrl_v) const
{
    const auto& grid = this->grid(band);
    const double tolerance = 1e-9;
    return vctrl_v >= grid.front().vctrl_v - tolerance && vctrl_v <= grid.back().vctrl_v + tolerance;
}

double LineTable::slope(int band, double vctrl_v) const
{
    // Difference inside the grid, so that the ends of the table keep their full slope
    const auto& grid = this->grid(band);
    const double step = 0.002;
    const double upper = std::min(vctrl_v + step, grid.back().vctrl_v);
    const double lower = std::max(vctrl_v - step, grid.front().vctrl_v);
    if (upper <= lower)
        return 0.0;
    const double high = delay(band, upper);
    const double low = delay(band, lower);
    if (high < 0 || low < 0)
        return 0.0;
    return (high - low) / (upper - lower);
}

void PumpTable::load(const std::string& path, const Stamp& expected)
{
    const auto file = read_stamped(path, expected);
    const auto header = header_of(file);
    const auto has = [&](const std::string& name) {
        return std::find(header.begin(), header.end(), name) != header.end();
    };

    // Take every band's columns, or none of them
    std::vector<std::string> wanted = {"vctrl_v", "up_ua", "dn_ua"};
    int banded_columns = 0;
    for (int band = 0; band < band_count; ++band)
        banded_columns += has("up_ua_band" + std::to_string(band)) + has("dn_ua_band" + std::to_string(band));
    banded_ = banded_columns > 0;
    if (banded_)
        for (int band = 0; band < band_count; ++band) {
            wanted.push_back("up_ua_band" + std::to_string(band));
            wanted.push_back("dn_ua_band" + std::to_string(band));
        }
    const auto rows = read_columns(file, wanted);

    for (auto& grid : bands_)
        grid.clear();
    for (const auto& row : rows) {
        for (size_t i = 1; i < row.size(); ++i)
            if (row[i] < 0)
                fail(path, 0, "pump currents must not be negative");
        for (int band = 0; band < band_count; ++band) {
            const size_t column = banded_ ? 3 + 2 * band : 1;
            bands_[band].push_back({row[0], row[column], row[column + 1]});
        }
    }

    for (auto& grid : bands_) {
        std::sort(grid.begin(), grid.end(),
                  [](const PumpPoint& a, const PumpPoint& b) { return a.vctrl_v < b.vctrl_v; });
        for (size_t i = 1; i < grid.size(); ++i)
            if (grid[i].vctrl_v == grid[i - 1].vctrl_v)
                fail(path, 0, "repeated vctrl point");
    }
    check_window(path, "vctrl", bands_[0].front().vctrl_v, bands_[0].back().vctrl_v);
}

void PumpTable::set_gain(double vctrl_v, double band0_ua, double band15_ua)
{
    if (!banded_)
        throw TableError("the pump's transient gains need the currents of every band");
    if (band0_ua <= 0 || band15_ua <= 0)
        throw TableError("the pump's transient gains must be positive");
    low_dc_ua_ = (dc_up(0, vctrl_v) + dc_dn(0, vctrl_v)) / 2;
    high_dc_ua_ = (dc_up(band_count - 1, vctrl_v) + dc_dn(band_count - 1, vctrl_v)) / 2;
    if (high_dc_ua_ <= low_dc_ua_)
        throw TableError("band 15 carries no more dc current than band 0 at the gains' vctrl");
    low_gain_ua_ = band0_ua;
    high_gain_ua_ = band15_ua;
    transient_ = true;

    // Check the share over every band and grid point
    for (int band = 0; band < band_count; ++band)
        for (const auto& point : bands_[band]) {
            const double value = share(band, point.vctrl_v);
            if (!(value > 0.5 && value < 1.5)) {
                std::ostringstream text;
                text << "the pump's transient gain comes to " << value << " of its dc current in band " << band
                     << " at " << point.vctrl_v << " V, outside 0.5 to 1.5";
                throw TableError(text.str());
            }
        }
}

// Transient gain over the mean dc current, 1 without the gains
double PumpTable::share(int band, double vctrl_v) const
{
    if (!transient_)
        return 1.0;
    const double dc_ua = (dc_up(band, vctrl_v) + dc_dn(band, vctrl_v)) / 2;
    const double gain_ua =
        low_gain_ua_ + (high_gain_ua_ - low_gain_ua_) * (dc_ua - low_dc_ua_) / (high_dc_ua_ - low_dc_ua_);
    return gain_ua / dc_ua;
}

double PumpTable::up(int band, double vctrl_v) const
{
    return dc_up(band, vctrl_v) * share(band, vctrl_v);
}

double PumpTable::dn(int band, double vctrl_v) const
{
    return dc_dn(band, vctrl_v) * share(band, vctrl_v);
}

double PumpTable::dc_up(int band, double vctrl_v) const
{
    const auto& grid = bands_.at(band);
    if (grid.size() == 1)
        return grid[0].up_ua;
    const auto [low, weight] = locate(grid, vctrl_v);
    return grid[low].up_ua + weight * (grid[low + 1].up_ua - grid[low].up_ua);
}

double PumpTable::dc_dn(int band, double vctrl_v) const
{
    const auto& grid = bands_.at(band);
    if (grid.size() == 1)
        return grid[0].dn_ua;
    const auto [low, weight] = locate(grid, vctrl_v);
    return grid[low].dn_ua + weight * (grid[low + 1].dn_ua - grid[low].dn_ua);
}

void Blocks::load(const std::string& path, const Stamp& expected)
{
    const auto file = read_stamped(path, expected);
    std::map<std::string, double*> fields = {
        {"detector_offset_ps", &detector_offset_ps}, {"reset_pulse_ps", &reset_pulse_ps},
        {"window_lo_ps", &window_lo_ps},             {"window_hi_ps", &window_hi_ps},
        {"el_offset_ps", &el_offset_ps},             {"divider_delay_ps", &divider_delay_ps},
        {"sample_delay_ps", &sample_delay_ps},       {"ph0_latency_ps", &ph0_latency_ps},
        {"hold_level_v", &hold_level_v},             {"hold_tau_ns", &hold_tau_ns},
        {"cloop_pf", &cloop_pf},                     {"vdd_v", &vdd_v},
    };
    const std::map<std::string, double*> optional = {
        {"rail_lo_v", &rail_lo_v}, {"near_lo_v", &near_lo_v}, {"near_hi_v", &near_hi_v},
        {"rail_hi_v", &rail_hi_v}, {"rail_hysteresis_v", &rail_hysteresis_v},
    };
    const std::map<std::string, double*> pump_gain = {
        {"pump_gain_vctrl_v", &pump_gain_vctrl_v},
        {"pump_gain_band0_ua", &pump_gain_band0_ua},
        {"pump_gain_band15_ua", &pump_gain_band15_ua},
    };
    fields.insert(optional.begin(), optional.end());
    fields.insert(pump_gain.begin(), pump_gain.end());
    std::map<std::string, bool> seen;

    for (const auto& [number, line] : file.lines) {
        const auto words = split(line);
        double value = 0;
        if (words.size() != 3 || words[1] != "=" || !parse_number(words[2], value))
            fail(path, number, "unparsed line: '" + line + "'");
        const auto field = fields.find(words[0]);
        if (field == fields.end())
            fail(path, number, "unknown name " + words[0]);
        *field->second = value;
        seen[words[0]] = true;
    }
    defaulted.clear();
    int pump_gain_seen = 0;
    for (const auto& [name, pointer] : fields) {
        if (pump_gain.count(name)) {
            pump_gain_seen += seen[name];
            continue;
        }
        if (!seen[name]) {
            if (!optional.count(name))
                fail(path, 0, "missing " + name);
            defaulted.push_back(name);
        }
    }
    if (pump_gain_seen != 0 && pump_gain_seen != static_cast<int>(pump_gain.size()))
        fail(path, 0, "pump_gain_vctrl_v, pump_gain_band0_ua and pump_gain_band15_ua go together");
    pump_gain_given = pump_gain_seen > 0;

    if (reset_pulse_ps <= 0 || hold_tau_ns <= 0 || cloop_pf <= 0 || vdd_v <= 0)
        fail(path, 0, "reset_pulse_ps, hold_tau_ns, cloop_pf and vdd_v must be positive");
    if (window_lo_ps >= window_hi_ps)
        fail(path, 0, "window_lo_ps must lie below window_hi_ps");
    if (!(rail_lo_v < near_lo_v && near_lo_v < near_hi_v && near_hi_v < rail_hi_v))
        fail(path, 0, "the rail thresholds must rise from rail_lo_v through near_lo_v and near_hi_v to rail_hi_v");
    if (rail_hysteresis_v < 0)
        fail(path, 0, "rail_hysteresis_v must not be negative");
}

void TrimTable::load(const std::string& path, const Stamp& expected)
{
    const auto file = read_stamped(path, expected);
    const auto header = header_of(file);

    // Take delay_ps, or every delay_<f>_ps column
    std::vector<std::string> wanted = {"code"};
    frequencies_ghz_.clear();
    for (const auto& name : header) {
        if (name == "delay_ps") {
            frequencies_ghz_.push_back(0.0);
            wanted.push_back(name);
        } else if (name.size() > 9 && name.rfind("delay_", 0) == 0 && name.substr(name.size() - 3) == "_ps") {
            std::string text = name.substr(6, name.size() - 9);
            std::replace(text.begin(), text.end(), 'p', '.');
            double f_ghz = 0;
            if (!parse_number(text, f_ghz) || f_ghz <= 0)
                fail(path, file.lines.front().first, "unparsed frequency in column " + name);
            frequencies_ghz_.push_back(f_ghz);
            wanted.push_back(name);
        }
    }
    if (frequencies_ghz_.empty())
        fail(path, file.lines.front().first, "missing column delay_ps or delay_<f>_ps");
    if (frequencies_ghz_.size() > 1 &&
        std::find(frequencies_ghz_.begin(), frequencies_ghz_.end(), 0.0) != frequencies_ghz_.end())
        fail(path, file.lines.front().first, "delay_ps cannot stand beside columns of given frequencies");
    const auto rows = read_columns(file, wanted);

    columns_.assign(frequencies_ghz_.size(), Column{});
    std::array<bool, code_count> seen{};
    for (const auto& row : rows) {
        const int code = static_cast<int>(std::lround(row[0]));
        if (code < 0 || code >= code_count || std::fabs(row[0] - code) > 1e-9)
            fail(path, 0, "code " + std::to_string(row[0]) + " outside 0 to 255");
        if (seen[code])
            fail(path, 0, "code " + std::to_string(code) + " appears twice");
        seen[code] = true;
        for (size_t column = 0; column < columns_.size(); ++column)
            columns_[column][code] = row[column + 1];
    }
    for (int code = 0; code < code_count; ++code)
        if (!seen[code])
            fail(path, 0, "code " + std::to_string(code) + " is missing");

    // Order the columns by frequency
    std::vector<size_t> order(columns_.size());
    for (size_t i = 0; i < order.size(); ++i)
        order[i] = i;
    std::sort(order.begin(), order.end(),
              [&](size_t a, size_t b) { return frequencies_ghz_[a] < frequencies_ghz_[b]; });
    std::vector<double> frequencies;
    std::vector<Column> columns;
    for (size_t i : order) {
        if (!frequencies.empty() && frequencies.back() == frequencies_ghz_[i])
            fail(path, 0, "two columns at one frequency");
        frequencies.push_back(frequencies_ghz_[i]);
        columns.push_back(columns_[i]);
    }
    frequencies_ghz_ = frequencies;
    columns_ = columns;
}

// Interpolate linearly in input frequency, holding the nearest column outside the measured ones
double TrimTable::delay(int code, double period_ps) const
{
    if (columns_.empty())
        throw TableError("the trim table is not loaded");
    if (code < 0 || code >= code_count)
        throw TableError("trim code " + std::to_string(code) + " outside 0 to 255");
    if (columns_.size() == 1)
        return columns_[0][code];
    if (period_ps <= 0)
        throw TableError("the trim table needs the input period");
    const double f_ghz = 1000 / period_ps;
    if (f_ghz <= frequencies_ghz_.front())
        return columns_.front()[code];
    if (f_ghz >= frequencies_ghz_.back())
        return columns_.back()[code];
    size_t upper = 1;
    while (frequencies_ghz_[upper] < f_ghz)
        ++upper;
    const double span = frequencies_ghz_[upper] - frequencies_ghz_[upper - 1];
    const double weight = (f_ghz - frequencies_ghz_[upper - 1]) / span;
    return columns_[upper - 1][code] + weight * (columns_[upper][code] - columns_[upper - 1][code]);
}

double TrimTable::largest_step() const
{
    if (columns_.empty())
        throw TableError("the trim table is not loaded");
    double largest = 0;
    for (const auto& column : columns_)
        for (int code = 1; code < code_count; ++code)
            largest = std::max(largest, std::fabs(column[code] - column[code - 1]));
    return largest;
}

void Tables::load(const std::string& folder, const Stamp& expected, bool measured_bands_only)
{
    line.load(folder + "/line.tab", expected, measured_bands_only);
    pump.load(folder + "/pump.tab", expected);
    blocks.load(folder + "/blocks.txt", expected);
    if (blocks.pump_gain_given) {
        try {
            pump.set_gain(blocks.pump_gain_vctrl_v, blocks.pump_gain_band0_ua, blocks.pump_gain_band15_ua);
        } catch (const TableError& error) {
            throw TableError(folder + "/blocks.txt: " + error.what());
        }
    }
    trim.load(folder + "/trim.tab", expected);
}

}  // namespace dll
