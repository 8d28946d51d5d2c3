// Runs a call that must throw E and gives back the message.
#pragma once

#include <functional>
#include <string>

#include <gtest/gtest.h>

template <class E>
std::string error_of(const std::function<void()> &call) {
    try {
        call();
    } catch (const E &e) {
        return e.what();
    }
    ADD_FAILURE() << "no exception was thrown";
    return "";
}

inline std::string source_dir() { return BESET_SOURCE_DIR; }
