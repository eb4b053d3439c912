// ============================================================================
// scratch.h    temporary folders for the generator's unit tests
// ============================================================================
#pragma once

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>
#include <system_error>
#include <unistd.h>

namespace testsupport {

namespace fs = std::filesystem;

inline const std::string root = VIALATCH_ROOT;

// Fresh folder of the running test, removed at the end
struct Scratch {
    fs::path folder;
    Scratch() {
        static int serial = 0;
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        folder = fs::temp_directory_path() / ("vialatch_" + std::string(info->test_suite_name()) + "_" +
                                              std::string(info->name()) + "_" + std::to_string(::getpid()) + "_" +
                                              std::to_string(serial++));
        fs::remove_all(folder);
        fs::create_directories(folder);
    }
    ~Scratch() {
        std::error_code ec;
        fs::remove_all(folder, ec);
    }
    std::string write(const std::string& name, const std::string& text) const {
        fs::path file = folder / name;
        std::ofstream(file) << text;
        return file.string();
    }
    fs::path out() const { return folder / "out"; }
};

}  // namespace testsupport
