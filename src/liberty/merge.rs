use super::header::header_of;
use super::reader::{parse, read_text, write_group_at, Attr, Group};
use super::writer::{need_comment, need_name};
use anyhow::{anyhow, bail, Result};
use std::path::PathBuf;

/// The comment lines the writer put at the head of a cell group (`    /* text */`).
fn cell_comments(text: &str, cell: &str) -> Result<Vec<String>> {
    let open = format!("  cell ({cell}) {{");
    let mut lines = text.lines();
    if !lines.any(|l| l == open) {
        bail!("cell ({cell}) is not written as write_library writes it ('{open}')");
    }
    let mut out = Vec::new();
    for l in lines {
        match l
            .strip_prefix("    /* ")
            .and_then(|r| r.strip_suffix(" */"))
        {
            Some(c) => out.push(c.to_string()),
            None => break,
        }
    }
    Ok(out)
}

fn attributes_named<'a>(g: &'a Group, name: &str) -> Vec<&'a Attr> {
    g.attrs.iter().filter(|a| a.name() == name).collect()
}

/// Every value of the attributes as written, or None when there is none.
fn written(attributes: &[&Attr]) -> Option<String> {
    let values: Vec<String> = attributes.iter().map(|a| a.value_text()).collect();
    (!values.is_empty()).then(|| values.join(" and "))
}

/// Where `other` (read from `files[1]`) first differs from `first` (read from `files[0]`):
/// attribute by attribute, then child group by child group (kind and arguments), leaving out
/// the kinds in `skip`. The message names both files, the item and both values.
fn difference(
    first: &Group,
    other: &Group,
    files: [&str; 2],
    place: &str,
    skip: &[&str],
) -> Option<String> {
    let [first_file, other_file] = files;

    // attributes, every occurrence of a name in order
    let mut names: Vec<&str> = Vec::new();
    for a in first.attrs.iter().chain(other.attrs.iter()) {
        if !names.contains(&a.name()) {
            names.push(a.name());
        }
    }
    for name in names {
        let (theirs, ours) = (attributes_named(first, name), attributes_named(other, name));
        if theirs == ours {
            continue;
        }
        let item = format!("{place} attribute {name}");
        return Some(match (written(&ours), written(&theirs)) {
            (Some(ours), Some(theirs)) => {
                format!("{other_file}: {item} is {ours}, but {first_file} has {theirs}")
            }
            (None, Some(theirs)) => {
                format!("{other_file}: {item} is missing, but {first_file} has {theirs}")
            }
            (ours, None) => format!(
                "{other_file}: {item} is {}, but {first_file} has none",
                ours.unwrap_or_default()
            ),
        });
    }

    // child groups, matched by kind and arguments
    let kept = |g: &Group| -> Vec<Group> {
        g.groups
            .iter()
            .filter(|c| !skip.contains(&c.kind.as_str()))
            .cloned()
            .collect()
    };
    let (theirs, ours) = (kept(first), kept(other));
    for a in &theirs {
        let title = a.title();
        match ours.iter().find(|b| b.kind == a.kind && b.args == a.args) {
            None => {
                return Some(format!(
                    "{other_file}: group {title} is missing, but {first_file} has it"
                ))
            }
            Some(b) => {
                if let Some(d) = difference(a, b, files, &title, &[]) {
                    return Some(d);
                }
                if a != b {
                    return Some(format!(
                        "{other_file}: group {title} holds its statements in another order \
                         than in {first_file}"
                    ));
                }
            }
        }
    }
    for b in &ours {
        if !theirs.iter().any(|a| a.kind == b.kind && a.args == b.args) {
            return Some(format!(
                "{other_file}: group {} is not in {first_file}",
                b.title()
            ));
        }
    }
    None
}

/// One library named `lib_name` holding every cell of `files`, in the order given, with the
/// first file's header. Every header attribute and every non-cell group must agree with the
/// first file's, and a table template of one name must be the same in every file. Fails naming
/// the files and the item where they differ, and on a cell found twice.
pub fn merge(lib_name: &str, files: &[PathBuf]) -> Result<String> {
    if files.is_empty() {
        bail!("merge {lib_name}: no file to merge");
    }
    need_name("merge: library name", lib_name)?;

    // read each file and hold it against the first
    let mut first: Option<(PathBuf, Group)> = None;
    let mut templates: Vec<(Group, PathBuf)> = Vec::new();
    let mut cells: Vec<(Group, Vec<String>, PathBuf)> = Vec::new();
    for f in files {
        let text = read_text(f)?;
        let lib = parse(&text).map_err(|e| anyhow!("{}: {e}", f.display()))?;
        header_of(&lib).map_err(|e| anyhow!("{}: {e}", f.display()))?;
        let file = f.display().to_string();
        if let Some((first_file, first_lib)) = &first {
            let first_file = first_file.display().to_string();
            let skip = ["cell", "lu_table_template"];
            if let Some(d) = difference(first_lib, &lib, [&first_file, &file], "header", &skip) {
                bail!(d);
            }
        }

        // table templates: the union over the files, one name one template everywhere
        for template in lib.groups_of("lu_table_template") {
            match templates.iter().find(|(g, _)| g.args == template.args) {
                Some((g, p)) if g != template => {
                    let earlier = p.display().to_string();
                    let title = template.title();
                    match difference(g, template, [&earlier, &file], &title, &[]) {
                        Some(d) => bail!(d),
                        None => bail!(
                            "{file}: {title} holds its statements in another order than in \
                             {earlier}"
                        ),
                    }
                }
                Some(_) => {}
                None => templates.push((template.clone(), f.clone())),
            }
        }

        // cells, each in one file only
        let mut count = 0;
        for c in lib.groups_of("cell") {
            let name = match c.args.as_slice() {
                [n] => n.clone(),
                _ => bail!("{}: {} is not one named cell", f.display(), c.title()),
            };
            if let Some((_, _, p)) = cells.iter().find(|(g, _, _)| g.args[0] == name) {
                bail!("cell ({name}) is in {} and in {}", p.display(), f.display());
            }
            let comments =
                cell_comments(&text, &name).map_err(|e| anyhow!("{}: {e}", f.display()))?;
            cells.push((c.clone(), comments, f.clone()));
            count += 1;
        }
        if count == 0 {
            bail!("{}: holds no cell", f.display());
        }
        if first.is_none() {
            first = Some((f.clone(), lib));
        }
    }
    let (_, head) = first.expect("at least one file was read");

    // comment naming each cell's file
    let mut out = String::new();
    out.push_str("/*\n * Generated by ledger-farad (merge of per-cell libraries); do not edit this file, regenerate it.\n");
    out.push_str(" * Cells and the files they come from:\n");
    for (c, _, f) in &cells {
        let line = format!("{}: {}", c.args[0], f.display());
        need_comment("merged file line", &line)?;
        out.push_str(&format!(" *   {line}\n"));
    }
    out.push_str(" */\n");

    // the first file's header with every template
    let top = Group {
        kind: "library".into(),
        args: vec![lib_name.to_string()],
        attrs: head.attrs.clone(),
        groups: head
            .groups
            .iter()
            .filter(|g| g.kind != "cell" && g.kind != "lu_table_template")
            .cloned()
            .chain(templates.iter().map(|(g, _)| g.clone()))
            .collect(),
    };
    let text = write_group_at(&top, 0)?;
    let body = text
        .strip_suffix("}\n")
        .ok_or_else(|| anyhow!("library text does not end with its '}}'"))?;
    out.push_str(body);

    // each cell with its comments
    for (c, comments, _) in &cells {
        let t = write_group_at(c, 1)?;
        let (open, rest) = t
            .split_once('\n')
            .ok_or_else(|| anyhow!("cell text has no line break"))?;
        out.push_str(open);
        out.push('\n');
        for line in comments {
            need_comment("cell comment", line)?;
            out.push_str(&format!("    /* {line} */\n"));
        }
        out.push_str(rest);
    }
    out.push_str("}\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::super::writer::tests::{header, inverter};
    use super::super::writer::write_library;
    use super::*;
    use std::path::Path;

    fn dir(tag: &str) -> PathBuf {
        let d =
            std::env::temp_dir().join(format!("ledger-farad-merge-{tag}-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    fn write(d: &Path, name: &str, text: &str) -> PathBuf {
        let p = d.join(name);
        std::fs::write(&p, text).unwrap();
        p
    }

    #[test]
    fn merges_two_cells_in_order() {
        let d = dir("ok");
        let h = header("1ps", (1.0, "ff"));
        let a =
            write_library("lib_r", &h, &[inverter("INVx1_ASAP7_75t_R")], &["a".into()]).unwrap();
        let b =
            write_library("lib_r", &h, &[inverter("INVx2_ASAP7_75t_R")], &["b".into()]).unwrap();
        let file_a = write(&d, "a.lib", &a);
        let file_b = write(&d, "b.lib", &b);
        let m = merge("merged_r", &[file_b.clone(), file_a.clone()]).unwrap();
        let g = parse(&m).unwrap();
        assert_eq!(g.args, vec!["merged_r"]);
        let names: Vec<&str> = g.groups_of("cell").map(|c| c.args[0].as_str()).collect();
        assert_eq!(names, ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]);

        // the cells and the header are those of the per-cell files
        let one = parse(&a).unwrap();
        assert_eq!(
            g.group("cell", "INVx1_ASAP7_75t_R"),
            one.group("cell", "INVx1_ASAP7_75t_R")
        );
        let want = super::super::header::Header {
            library: "merged_r".into(),
            ..header_of(&one).unwrap()
        };
        assert_eq!(header_of(&g).unwrap(), want);
        assert!(m.contains("/* made-up inverter for the writer's tests */"));

        // each cell's text is the per-cell file's, line for line
        let block = |t: &str, cell: &str| -> String {
            let start = t.find(&format!("  cell ({cell}) {{")).unwrap();
            let end = start + t[start..].find("\n  }\n").unwrap();
            t[start..end].to_string()
        };
        assert_eq!(
            block(&m, "INVx1_ASAP7_75t_R"),
            block(&a, "INVx1_ASAP7_75t_R")
        );
        assert_eq!(
            block(&m, "INVx2_ASAP7_75t_R"),
            block(&b, "INVx2_ASAP7_75t_R")
        );
        assert!(m.contains(&format!("INVx1_ASAP7_75t_R: {}", file_a.display())));

        // a merged file merges again (it reads as one of ours)
        let merged = write(&d, "m.lib", &m);
        assert!(merge("again", &[merged]).is_ok());
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_differing_time_unit_names_both_files_and_both_values() {
        let d = dir("unit");
        let ps = write_library("l", &header("1ps", (1.0, "ff")), &[inverter("INVx1_ASAP7_75t_R")], &[]).unwrap();
        let ns = write_library("l", &header("1ns", (1.0, "ff")), &[inverter("INVx2_ASAP7_75t_R")], &[]).unwrap();
        let file_ps = write(&d, "ps.lib", &ps);
        let file_ns = write(&d, "ns.lib", &ns);
        for (files, ours, theirs) in [
            ([&file_ps, &file_ns], "\"1ns\"", "\"1ps\""),
            ([&file_ns, &file_ps], "\"1ps\"", "\"1ns\""),
        ] {
            let e = merge("m", &[files[0].clone(), files[1].clone()]).unwrap_err().to_string();
            let want = format!(
                "{}: header attribute time_unit is {ours}, but {} has {theirs}",
                files[1].display(),
                files[0].display()
            );
            assert_eq!(e, want);
        }
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn refuses_a_differing_header_a_duplicate_and_garble() {
        let d = dir("bad");
        let h = header("1ps", (1.0, "ff"));
        let a = write_library("l", &h, &[inverter("INVx1_ASAP7_75t_R")], &[]).unwrap();
        let file_a = write(&d, "a.lib", &a);
        let refused = |name: &str, text: String| -> String {
            let f = write(&d, name, &text);
            let e = merge("m", &[file_a.clone(), f]).unwrap_err().to_string();
            assert!(e.contains(name) && e.lines().count() <= 2, "{e}");
            e
        };

        // a differing header attribute
        let mut h2 = h.clone();
        h2.nom_temperature = 26.0;
        h2.operating_conditions.temperature = 26.0;
        let b = write_library("l", &h2, &[inverter("INVx2_ASAP7_75t_R")], &[]).unwrap();
        let e = refused("b.lib", b);
        assert!(e.contains("nom_temperature is 26, but") && e.contains("a.lib has 25"), "{e}");

        // a differing attribute of the operating conditions
        let o = a
            .replace("    temperature : 25;\n", "    temperature : 26;\n")
            .replace("INVx1_", "INVx6_");
        let e = refused("o.lib", o);
        assert!(
            e.contains("operating_conditions (PVT_0P7V_25C) attribute temperature is 26"),
            "{e}"
        );

        // the same statements of the operating conditions in another order
        let swapped = a
            .replace(
                "    process : 1;\n    temperature : 25;\n",
                "    temperature : 25;\n    process : 1;\n",
            )
            .replace("INVx1_", "INVx8_");
        let e = refused("swapped.lib", swapped);
        assert!(e.contains("operating_conditions (PVT_0P7V_25C) holds its statements in another order"), "{e}");

        // a differing table template
        let t = a
            .replace(
                "variable_2 : total_output_net_capacitance;",
                "variable_2 : input_net_transition;",
            )
            .replace("INVx1_", "INVx3_");
        let e = refused("t.lib", t);
        assert!(
            e.contains("lu_table_template") && e.contains("variable_2 is input_net_transition"),
            "{e}"
        );

        // an attribute only in the second file, and only in the first
        let x = a
            .replace(
                "  nom_voltage : 0.7;\n",
                "  nom_voltage : 0.7;\n  extra : 1;\n",
            )
            .replace("INVx1_", "INVx4_");
        let e = refused("x.lib", x);
        assert!(e.contains("extra is 1, but") && e.contains("a.lib has none"), "{e}");
        let e = merge("m", &[d.join("x.lib"), file_a.clone()]).unwrap_err().to_string();
        assert!(
            e.starts_with(&format!("{}: header attribute extra is missing, but", file_a.display()))
                && e.ends_with("x.lib has 1"),
            "{e}"
        );

        // a group only in the second file, and the same group only in the first
        let extra = "  operating_conditions (other) {\n    process : 1;\n  }\n";
        let with_group = a
            .replace("  default_operating_conditions", &format!("{extra}  default_operating_conditions"))
            .replace("INVx1_", "INVx7_");
        let e = refused("g.lib", with_group.clone());
        assert!(e.contains("group operating_conditions (other) is not in"), "{e}");
        let file_g = d.join("g.lib");
        let e = merge("m", &[file_g, file_a.clone()]).unwrap_err().to_string();
        assert!(
            e.starts_with(&format!("{}: group operating_conditions (other) is missing", file_a.display())),
            "{e}"
        );

        // the same cell twice
        let e = refused("a2.lib", a.clone());
        assert!(e.contains("INVx1_ASAP7_75t_R"), "{e}");

        // a garbled file names itself and its line
        let e = refused("garbled.lib", a.replace("area : 0.04374;", "area : 0.04374"));
        assert!(e.contains("line") && e.contains("area"), "{e}");
        assert!(merge("m", &[d.join("none.lib")])
            .unwrap_err()
            .to_string()
            .contains("none.lib"));
        assert!(merge("m", &[]).is_err());
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn refuses_a_file_it_cannot_merge_faithfully() {
        let d = dir("odd");
        let h = header("1ps", (1.0, "ff"));
        let a = write_library("l", &h, &[inverter("INVx1_ASAP7_75t_R")], &[]).unwrap();
        let file_a = write(&d, "a.lib", &a);

        // a library name that is not a plain Liberty name
        for name in ["", "9lib", "m-1"] {
            let e = merge(name, std::slice::from_ref(&file_a)).unwrap_err().to_string();
            assert!(e.contains("library name"), "{e}");
        }
        assert!(merge("_lib9", std::slice::from_ref(&file_a)).is_ok());

        // no cell, a cell not laid out as the writer lays it out, a cell with two names
        let start = a.find("  cell (").unwrap();
        let end = a.rfind("}\n").unwrap();
        let empty = write(&d, "empty.lib", &format!("{}{}", &a[..start], &a[end..]));
        let e = merge("m", &[empty]).unwrap_err().to_string();
        assert!(e.contains("empty.lib: holds no cell"), "{e}");
        let squeezed = write(&d, "squeezed.lib", &a.replace("  cell (INVx1_ASAP7_75t_R) {", "  cell(INVx1_ASAP7_75t_R){"));
        let e = merge("m", &[squeezed]).unwrap_err().to_string();
        assert!(e.contains("squeezed.lib") && e.contains("not written as write_library"), "{e}");
        let two = write(&d, "two.lib", &a.replace("cell (INVx1_ASAP7_75t_R)", "cell (INVx1_ASAP7_75t_R, X)"));
        let e = merge("m", &[two]).unwrap_err().to_string();
        assert!(e.contains("not one named cell"), "{e}");

        // a path that would close the comment naming it
        let closing = d.join("odd*");
        std::fs::create_dir_all(&closing).unwrap();
        let f = write(&closing, "a.lib", &a);
        let e = merge("m", &[f]).unwrap_err().to_string();
        assert!(e.contains("*/"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }
}
