// ============================================================================
// templates.h    the project's template and edited copies for tests
// ============================================================================
#pragma once

#include "vialatch/template.h"

#include "scratch.h"

#include <nlohmann/json.hpp>

#include <fstream>
#include <functional>

namespace testsupport {

inline const vialatch::Template& shared_template() {
    static const vialatch::Template cell_template = vialatch::read_template(root + "/tech/template.json");
    return cell_template;
}

// The template with one edit, written to the test's folder and read back
inline vialatch::Template edited_template(const Scratch& scratch, const std::function<void(nlohmann::json&)>& edit) {
    nlohmann::json settings;
    {
        std::ifstream in(root + "/tech/template.json");
        settings = nlohmann::json::parse(in);
    }
    edit(settings);
    return vialatch::read_template(scratch.write("template.json", settings.dump(2)));
}

}  // namespace testsupport
