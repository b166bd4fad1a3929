#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/config.h"

namespace haste {

struct Deck {
    // names the deck in progress lines and errors, such as "sg13g2_inv_1 A-Y rise typ_1p20V_25C"
    std::string label;
    // a complete ngspice deck; every "{tstep}" is replaced by the attempt's time step
    std::string text;
    // first attempt's step in seconds; the one retry uses a quarter of it
    double tstep = 1e-12;
    // names that the control block prints as lines "haste NAME VALUE"
    std::vector<std::string> required;
    std::vector<std::string> optional;
    // transients in the deck, for progress and the totals
    int transients = 1;
    // files the deck writes in its run folder, kept as <deck hash>.<name> in file_folder (the cache when empty);
    // a cache entry stands only while its files do
    std::vector<std::string> files;
    fs::path file_folder;
};

struct Measurement {
    std::map<std::string, double> values;
    // where each of the deck's files is kept
    std::map<std::string, fs::path> files;
    bool cached = false;

    bool has(const std::string &name) const;
    double at(const std::string &name) const;
};

// runs decks in a pool of workers, one run folder and one ngspice thread each, cached by deck hash
class Runner {
public:
    explicit Runner(const Config &config);

    // every deck gives its required values or the call throws RunError naming the deck
    std::vector<Measurement> run(const std::vector<Deck> &decks, const std::string &stage);

    const Config &config() const { return config_; }
    long transients_run() const { return transients_run_; }
    long transients_cached() const { return transients_cached_; }
    double seconds() const { return seconds_; }

private:
    const Config &config_;
    std::string kit_versions_;
    std::string ngspice_version_;
    long transients_run_ = 0;
    long transients_cached_ = 0;
    double seconds_ = 0;
};

// the format version in every deck's cache key
extern const char *const template_format;

std::string sha256_hex(const std::string &text);

// a number as ngspice reads it, with enough digits to round-trip
std::string spice_number(double value);

// .lib line, .temp and the supply for a corner
std::string corner_header(const Corner &corner);

}
