#include "spice/runner.h"
#include "core/error.h"
#include "core/json_file.h"
#include "core/text.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <condition_variable>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iomanip>
#include <iostream>
#include <mutex>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sys/file.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <openssl/evp.h>

extern char **environ;

namespace haste {

namespace {

const double progress_period = 5.0;

bool has_single_thread_line(const std::string &text)
{
    std::istringstream in(text);
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::string words = lower(trim(line));
        if (words == ".control")
            inside = true;
        else if (words == ".endc")
            inside = false;
        else if (inside) {
            words.erase(std::remove(words.begin(), words.end(), ' '), words.end());
            if (words == "setnum_threads=1")
                return true;
        }
    }
    return false;
}

std::string file_name_of(const std::string &label)
{
    std::string name;
    for (char c : label)
        name += std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-' || c == '.' ? c : '_';
    return name.empty() ? "deck" : name;
}

std::string minutes_seconds(double seconds)
{
    long whole = std::lround(std::max(0.0, seconds));
    char text[32];
    std::snprintf(text, sizeof text, "%02ld:%02ld", whole / 60, whole % 60);
    return text;
}

struct Attempt {
    bool ok = false;
    std::string reason;
    std::string output;
    Measurement measurement;
};

// the values a finished run printed, or why they cannot be used
Attempt judge(const Deck &deck, int status, const std::string &output)
{
    Attempt attempt;
    attempt.output = output;
    if (status != 0) {
        attempt.reason = "ngspice exited with status " + std::to_string(status);
        return attempt;
    }

    // progress lines end in carriage returns, and an error can follow one on the same line
    std::string lines = output;
    std::replace(lines.begin(), lines.end(), '\r', '\n');
    std::istringstream in(lines);
    std::string line;
    while (std::getline(in, line)) {
        std::string text = trim(line);
        if (text.rfind("haste ", 0) == 0) {
            std::vector<std::string> words = split_words(text);
            // a failed meas leaves its echo without a value
            if (words.size() == 2)
                continue;
            char *end = nullptr;
            double value = words.size() == 3 ? std::strtod(words[2].c_str(), &end) : 0.0;
            if (words.size() != 3 || end == words[2].c_str() || *end != '\0' || !std::isfinite(value)) {
                attempt.reason = "garbled line '" + text + "'";
                return attempt;
            }
            attempt.measurement.values[lower(words[1])] = value;
            continue;
        }
        std::string folded = lower(text);
        bool failed_meas = folded.rfind("error: measure", 0) == 0
                           || (folded.rfind("error: &", 0) == 0 && folded.find(": no such variable") != std::string::npos);
        if (!failed_meas && (folded.rfind("error", 0) == 0 || folded.find("timestep too small") != std::string::npos
                             || folded.find("simulation(s) aborted") != std::string::npos)) {
            attempt.reason = "ngspice error '" + text + "'";
            return attempt;
        }
    }

    for (auto &name : deck.required)
        if (!attempt.measurement.has(lower(name))) {
            attempt.reason = "no value for " + name;
            return attempt;
        }
    std::vector<std::string> declared;
    for (auto &name : deck.required)
        declared.push_back(lower(name));
    for (auto &name : deck.optional)
        declared.push_back(lower(name));
    for (auto &entry : attempt.measurement.values)
        if (std::find(declared.begin(), declared.end(), entry.first) == declared.end()) {
            attempt.reason = "undeclared value " + entry.first;
            return attempt;
        }
    attempt.ok = true;
    return attempt;
}

// runs argv in folder with the given environment; stdout and stderr go to the output file
int run_process(const std::vector<std::string> &argv, const fs::path &folder, const std::vector<std::string> &environment,
                const fs::path &output)
{
    std::vector<char *> arguments;
    for (auto &word : argv)
        arguments.push_back(const_cast<char *>(word.c_str()));
    arguments.push_back(nullptr);
    std::vector<char *> variables;
    for (auto &entry : environment)
        variables.push_back(const_cast<char *>(entry.c_str()));
    variables.push_back(nullptr);
    std::string folder_text = folder.string();
    std::string output_text = output.string();

    pid_t child = fork();
    if (child < 0)
        throw RunError(std::string("cannot start ngspice: ") + std::strerror(errno));
    if (child == 0) {
        // an interrupted haste leaves no ngspice behind
        prctl(PR_SET_PDEATHSIG, SIGTERM);
        int file = open(output_text.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (file < 0 || chdir(folder_text.c_str()) != 0)
            _exit(126);
        dup2(file, 1);
        dup2(file, 2);
        close(file);
        int input = open("/dev/null", O_RDONLY);
        if (input >= 0) {
            dup2(input, 0);
            close(input);
        }
        execvpe(arguments[0], arguments.data(), variables.data());
        _exit(127);
    }
    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR)
            throw RunError(std::string("lost the ngspice process: ") + std::strerror(errno));
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

// another haste process may be running in the same build folder, so each worker holds a lock on its folder
int claim_folder(const fs::path &runs, int first, fs::path &folder)
{
    for (int number = first; number < first + 1024; ++number) {
        folder = runs / ("w" + std::to_string(number));
        fs::create_directories(folder);
        int file = open((folder / ".lock").c_str(), O_CREAT | O_RDWR, 0644);
        if (file < 0)
            throw RunError("cannot open " + (folder / ".lock").string() + ": " + std::strerror(errno));
        if (flock(file, LOCK_EX | LOCK_NB) == 0)
            return file;
        close(file);
    }
    throw RunError("no free run folder in " + runs.string());
}

std::vector<std::string> child_environment(const Config &config)
{
    std::vector<std::string> environment;
    for (char **entry = environ; entry && *entry; ++entry) {
        std::string text = *entry;
        if (text.rfind("PDK=", 0) == 0 || text.rfind("PDK_ROOT=", 0) == 0)
            continue;
        environment.push_back(text);
    }
    environment.push_back("PDK=" + config.kit);
    environment.push_back("PDK_ROOT=" + config.pdk_root.string());
    return environment;
}

std::string read_ngspice_version()
{
    FILE *pipe = popen("ngspice -v 2>&1", "r");
    if (!pipe)
        throw RunError("cannot run 'ngspice -v'");
    std::string text;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        text += buffer;
    int status = pclose(pipe);
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        if (line.find("ngspice-") != std::string::npos)
            return trim(line);
    throw RunError("'ngspice -v' printed no version line (status " + std::to_string(status) + ")");
}

// one try at the deck's step and, if that fails, one at a quarter of it; a deck that fails both is kept
Attempt run_deck(const Deck &deck, const fs::path &folder, const std::vector<std::string> &prefix,
                 const std::vector<std::string> &environment, const fs::path &failed)
{
    Attempt attempt;
    double tstep = deck.tstep;
    for (int trial = 0; trial < 2; ++trial) {
        std::string text = replace_all(deck.text, "{tstep}", spice_number(tstep));
        write_text(folder / "deck.sp", text);
        for (auto &name : deck.files)
            fs::remove(folder / name);
        std::vector<std::string> argv = prefix;
        argv.insert(argv.end(), {"ngspice", "-b", "deck.sp"});
        int status = run_process(argv, folder, environment, folder / "deck.out");
        std::string output = fs::exists(folder / "deck.out") ? read_text(folder / "deck.out") : "";
        attempt = judge(deck, status, output);
        for (auto &name : deck.files)
            if (attempt.ok && !fs::exists(folder / name)) {
                attempt.ok = false;
                attempt.reason = "no file " + name;
            }
        if (attempt.ok)
            return attempt;
        if (trial == 1) {
            std::string name = file_name_of(deck.label);
            write_text(failed / (name + ".sp"), text);
            write_text(failed / (name + ".out"), output);
        }
        tstep /= 4;
    }
    return attempt;
}

fs::path kept_file(const Deck &deck, const fs::path &cache, const std::string &key, const std::string &name)
{
    return (deck.file_folder.empty() ? cache : deck.file_folder) / (key + "." + name);
}

// moves a finished deck's file to where it is kept; a concurrent reader sees the old file or the whole new one
void keep_file(const fs::path &from, const fs::path &to)
{
    fs::create_directories(to.parent_path());
    fs::path part = to;
    part += ".part" + std::to_string(::getpid());
    std::error_code error;
    fs::rename(from, part, error);
    if (error)
        fs::copy_file(from, part, fs::copy_options::overwrite_existing);
    fs::rename(part, to);
}

}

// bump when the decks' text or what they print changes meaning, so old cache entries stop matching
const char *const template_format = "haste-decks-1";

std::string sha256_hex(const std::string &text)
{
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    EVP_MD_CTX *context = EVP_MD_CTX_new();
    if (!context || EVP_DigestInit_ex(context, EVP_sha256(), nullptr) != 1
        || EVP_DigestUpdate(context, text.data(), text.size()) != 1
        || EVP_DigestFinal_ex(context, digest, &length) != 1) {
        EVP_MD_CTX_free(context);
        throw RunError("SHA-256 of a deck failed");
    }
    EVP_MD_CTX_free(context);
    std::ostringstream hex;
    for (unsigned int i = 0; i < length; ++i)
        hex << std::hex << std::setw(2) << std::setfill('0') << static_cast<int>(digest[i]);
    return hex.str();
}

bool Measurement::has(const std::string &name) const { return values.count(lower(name)) != 0; }

double Measurement::at(const std::string &name) const
{
    auto found = values.find(lower(name));
    if (found == values.end())
        throw RunError("no value for " + name);
    return found->second;
}

Runner::Runner(const Config &config) : config_(config)
{
    kit_versions_ = read_text(config.kit_versions());
    ngspice_version_ = read_ngspice_version();
}

std::vector<Measurement> Runner::run(const std::vector<Deck> &decks, const std::string &stage)
{
    auto start = std::chrono::steady_clock::now();
    for (auto &deck : decks)
        if (!has_single_thread_line(deck.text))
            throw InputError("deck " + deck.label + " has no 'set num_threads=1' in its control block");

    fs::path cache = config_.build / "cache";
    fs::create_directories(cache);

    auto key_of = [&](const Deck &deck) {
        std::string text = replace_all(deck.text, "{tstep}", spice_number(deck.tstep));
        std::string joined = text + '\0' + kit_versions_ + '\0' + ngspice_version_ + '\0' + template_format;
        return sha256_hex(joined);
    };

    std::vector<Measurement> results(decks.size());
    std::vector<size_t> pending;
    long total = 0, cached = 0;
    for (size_t i = 0; i < decks.size(); ++i) {
        total += decks[i].transients;
        std::string key = key_of(decks[i]);
        fs::path file = cache / (key + ".json");
        if (fs::exists(file)) {
            try {
                nlohmann::json json = read_json(file);
                Measurement measurement;
                measurement.values = json.at("values").get<std::map<std::string, double>>();
                measurement.cached = true;
                bool complete = std::all_of(decks[i].required.begin(), decks[i].required.end(),
                                            [&](auto &name) { return measurement.has(name); });
                for (auto &name : decks[i].files) {
                    measurement.files[name] = kept_file(decks[i], cache, key, name);
                    complete = complete && fs::exists(measurement.files[name]);
                }
                if (complete) {
                    results[i] = measurement;
                    cached += decks[i].transients;
                    continue;
                }
            } catch (const std::exception &) {
                // an unreadable cache entry is simply run again
            }
        }
        pending.push_back(i);
    }

    std::mutex lock;
    std::condition_variable changed;
    std::atomic<size_t> next{0};
    long finished = 0;
    int running = 0;
    bool failed = false;
    std::string failure;
    std::vector<std::string> environment = child_environment(config_);
    std::vector<std::string> prefix = split_words(config_.launcher);

    auto worker = [&](int number) {
        fs::path folder;
        int claim = -1;
        try {
            claim = claim_folder(config_.build / "runs", number, folder);
            fs::copy_file(config_.spiceinit(), folder / ".spiceinit", fs::copy_options::overwrite_existing);
        } catch (const std::exception &error) {
            std::lock_guard<std::mutex> guard(lock);
            if (!failed)
                failure = std::string("cannot prepare a run folder: ") + error.what();
            failed = true;
        }
        for (;;) {
            {
                std::lock_guard<std::mutex> guard(lock);
                if (failed)
                    break;
            }
            size_t slot = next.fetch_add(1);
            if (slot >= pending.size())
                break;
            const Deck &deck = decks[pending[slot]];

            Attempt attempt;
            try {
                attempt = run_deck(deck, folder, prefix, environment, config_.build / "failed");
                if (attempt.ok) {
                    std::string key = key_of(deck);
                    for (auto &name : deck.files) {
                        attempt.measurement.files[name] = kept_file(deck, cache, key, name);
                        keep_file(folder / name, attempt.measurement.files[name]);
                    }
                    write_json(cache / (key + ".json"), {{"label", deck.label}, {"values", attempt.measurement.values}});
                }
            } catch (const std::exception &error) {
                attempt.ok = false;
                attempt.reason = error.what();
            }

            std::lock_guard<std::mutex> guard(lock);
            if (attempt.ok) {
                results[pending[slot]] = attempt.measurement;
                finished += deck.transients;
            } else if (!failed) {
                failed = true;
                failure = deck.label + ": " + attempt.reason + " (deck and output kept in "
                          + (config_.build / "failed").string() + ")";
            }
            changed.notify_all();
        }
        if (claim >= 0)
            close(claim);
        std::lock_guard<std::mutex> guard(lock);
        --running;
        changed.notify_all();
    };

    int workers = static_cast<int>(std::min<size_t>(std::max(1, config_.jobs), pending.size()));
    std::vector<std::thread> threads;
    running = workers;
    for (int number = 0; number < workers; ++number)
        threads.emplace_back(worker, number);

    {
        std::unique_lock<std::mutex> guard(lock);
        auto last = std::chrono::steady_clock::now();
        while (running > 0) {
            changed.wait_for(guard, std::chrono::milliseconds(500));
            auto now = std::chrono::steady_clock::now();
            if (std::chrono::duration<double>(now - last).count() < progress_period || running == 0)
                continue;
            last = now;
            double elapsed = std::chrono::duration<double>(now - start).count();
            long done = finished + cached;
            long to_run = total - cached;
            std::string left = finished > 0 ? minutes_seconds(elapsed / finished * (to_run - finished)) : "--:--";
            std::cerr << stage << ": " << done << " of " << total << " transients, about " << left << " left\n";
        }
    }
    for (auto &thread : threads)
        thread.join();

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    seconds_ += seconds;
    transients_run_ += finished;
    transients_cached_ += cached;
    if (failed)
        throw RunError(failure);

    char elapsed[32];
    std::snprintf(elapsed, sizeof elapsed, "%.1f", seconds);
    std::cerr << stage << ": " << total << " transients (" << cached << " cached) in " << elapsed << " s\n";
    return results;
}

std::string spice_number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.15g", value);
    if (std::strtod(text, nullptr) != value)
        std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string corner_header(const Corner &corner)
{
    std::ostringstream out;
    out << ".lib cornerMOSlv.lib mos_" << corner.process << "\n";
    out << ".temp " << spice_number(corner.temp) << "\n";
    return out.str();
}

}
