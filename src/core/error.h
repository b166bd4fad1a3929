#pragma once

#include <stdexcept>
#include <string>

namespace haste {

// an input that cannot be used: a missing or garbled file, an unknown cell
class InputError : public std::runtime_error {
public:
    explicit InputError(const std::string &message) : std::runtime_error(message) {}
    InputError(const std::string &file, int line, const std::string &message)
        : std::runtime_error(file + ":" + std::to_string(line) + ": " + message) {}
};

// a simulation that failed and must not be given a value
class RunError : public std::runtime_error {
public:
    explicit RunError(const std::string &message) : std::runtime_error(message) {}
};

}
