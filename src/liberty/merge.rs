//! Merge per-cell libraries (each a whole library from `write_library`) into one library per
//! flavour (architecture, sections 3 and 5.11; DR-1). Every header attribute and every
//! non-cell group (operating conditions, table template) must agree with the first file's.

use super::header::header_of;
use super::reader::{parse, read_text, write_group_at, Attr, Group};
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

/// Every occurrence of each attribute name, in order.
fn attrs_named<'a>(g: &'a Group, name: &str) -> Vec<&'a Attr> {
    g.attrs.iter().filter(|a| a.name() == name).collect()
}

/// Fails naming the first attribute or non-cell group where `g` differs from `first`.
fn same_header(first: &Group, g: &Group) -> Result<()> {
    let mut names: Vec<&str> = Vec::new();
    for a in first.attrs.iter().chain(g.attrs.iter()) {
        if !names.contains(&a.name()) {
            names.push(a.name());
        }
    }
    for n in names {
        let (x, y) = (attrs_named(first, n), attrs_named(g, n));
        if x != y {
            bail!("header attribute '{n}' differs: {y:?} against the first file's {x:?}");
        }
    }
    let others = |l: &Group| -> Vec<Group> {
        l.groups
            .iter()
            .filter(|c| c.kind != "cell" && c.kind != "lu_table_template")
            .cloned()
            .collect()
    };
    let (x, y) = (others(first), others(g));
    for a in &x {
        match y.iter().find(|b| b.kind == a.kind && b.args == a.args) {
            None => bail!("group '{}' is missing", a.title()),
            Some(b) if b != a => bail!("group '{}' differs from the first file's", a.title()),
            _ => {}
        }
    }
    for b in &y {
        if !x.iter().any(|a| a.kind == b.kind && a.args == b.args) {
            bail!("group '{}' is not in the first file", b.title());
        }
    }
    Ok(())
}

fn need_comment(s: &str) -> Result<()> {
    if s.contains("*/") || s.contains('\n') {
        bail!("'{s}' cannot go in a comment");
    }
    Ok(())
}

/// One library named `lib_name` holding every cell of `files`, in the order given, with the
/// first file's header. Fails naming the file and attribute where a header differs, and on a
/// cell found twice.
pub fn merge(lib_name: &str, files: &[PathBuf]) -> Result<String> {
    if files.is_empty() {
        bail!("merge {lib_name}: no file to merge");
    }
    if !lib_name
        .chars()
        .all(|c| c.is_ascii_alphanumeric() || c == '_')
        || lib_name.is_empty()
    {
        bail!("merge: library name '{lib_name}' is not a plain Liberty name");
    }
    let mut first: Option<(PathBuf, Group)> = None;
    // Table templates: the union over the files; one name is one template everywhere.
    let mut templates: Vec<(Group, PathBuf)> = Vec::new();
    let mut cells: Vec<(Group, Vec<String>, PathBuf)> = Vec::new();
    for f in files {
        let text = read_text(f)?;
        let lib = parse(&text).map_err(|e| anyhow!("{}: {e}", f.display()))?;
        header_of(&lib).map_err(|e| anyhow!("{}: {e}", f.display()))?;
        if let Some((p0, g0)) = &first {
            same_header(g0, &lib)
                .map_err(|e| anyhow!("{} against {}: {e}", f.display(), p0.display()))?;
        }
        for tg in lib.groups_of("lu_table_template") {
            match templates.iter().find(|(g, _)| g.args == tg.args) {
                Some((g, p)) if g != tg => bail!(
                    "{}: {} differs from the one in {}",
                    f.display(),
                    tg.title(),
                    p.display()
                ),
                Some(_) => {}
                None => templates.push((tg.clone(), f.clone())),
            }
        }
        let mut n = 0;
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
            n += 1;
        }
        if n == 0 {
            bail!("{}: holds no cell", f.display());
        }
        if first.is_none() {
            first = Some((f.clone(), lib));
        }
    }
    let (_, head) = first.expect("at least one file was read");

    let mut out = String::new();
    out.push_str("/*\n * Generated by ledger-farad (merge of per-cell libraries); do not edit this file, regenerate it.\n");
    out.push_str(" * Cells and the files they come from:\n");
    for (c, _, f) in &cells {
        let line = format!("{}: {}", c.args[0], f.display());
        need_comment(&line)?;
        out.push_str(&format!(" *   {line}\n"));
    }
    out.push_str(" */\n");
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
    for (c, comments, _) in &cells {
        let t = write_group_at(c, 1)?;
        let (open, rest) = t
            .split_once('\n')
            .ok_or_else(|| anyhow!("cell text has no line break"))?;
        out.push_str(open);
        out.push('\n');
        for line in comments {
            need_comment(line)?;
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
        let fa = write(&d, "a.lib", &a);
        let fb = write(&d, "b.lib", &b);
        let m = merge("merged_r", &[fb.clone(), fa.clone()]).unwrap();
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
        assert!(m.contains(&format!("INVx1_ASAP7_75t_R: {}", fa.display())));
        // a merged file merges again (it reads as one of ours)
        let fm = write(&d, "m.lib", &m);
        assert!(merge("again", &[fm]).is_ok());
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn refuses_a_differing_header_a_duplicate_and_garble() {
        let d = dir("bad");
        let h = header("1ps", (1.0, "ff"));
        let a = write_library("l", &h, &[inverter("INVx1_ASAP7_75t_R")], &[]).unwrap();
        let fa = write(&d, "a.lib", &a);
        let mut h2 = h.clone();
        h2.nom_temperature = 26.0;
        h2.operating_conditions.temperature = 26.0;
        let b = write_library("l", &h2, &[inverter("INVx2_ASAP7_75t_R")], &[]).unwrap();
        let fb = write(&d, "b.lib", &b);
        let e = merge("m", &[fa.clone(), fb.clone()])
            .unwrap_err()
            .to_string();
        assert!(e.contains("b.lib") && e.contains("nom_temperature"), "{e}");
        // a differing table template
        let t = a
            .replace(
                "variable_2 : total_output_net_capacitance;",
                "variable_2 : input_net_transition;",
            )
            .replace("INVx1_", "INVx3_");
        let ft = write(&d, "t.lib", &t);
        let e = merge("m", &[fa.clone(), ft]).unwrap_err().to_string();
        assert!(
            e.contains("t.lib") && e.contains("lu_table_template"),
            "{e}"
        );
        // an attribute only in the second file
        let x = a
            .replace(
                "  nom_voltage : 0.7;\n",
                "  nom_voltage : 0.7;\n  extra : 1;\n",
            )
            .replace("INVx1_", "INVx4_");
        let fx = write(&d, "x.lib", &x);
        let e = merge("m", &[fa.clone(), fx]).unwrap_err().to_string();
        assert!(e.contains("x.lib") && e.contains("extra"), "{e}");
        // a header attribute missing from the second file
        let y = a
            .replace("  nom_process : 1;\n", "")
            .replace("INVx1_", "INVx5_");
        let fy = write(&d, "y.lib", &y);
        let e = merge("m", &[fa.clone(), fy]).unwrap_err().to_string();
        assert!(e.contains("y.lib") && e.contains("nom_process"), "{e}");
        // the same cell twice
        let fa2 = write(&d, "a2.lib", &a);
        let e = merge("m", &[fa.clone(), fa2]).unwrap_err().to_string();
        assert!(
            e.contains("INVx1_ASAP7_75t_R") && e.contains("a2.lib"),
            "{e}"
        );
        // a garbled file names itself and its line
        let g = write(&d, "g.lib", &a.replace("area : 0.04374;", "area : 0.04374"));
        let e = merge("m", &[fa.clone(), g]).unwrap_err().to_string();
        assert!(
            e.contains("g.lib") && e.contains("line") && e.contains("area"),
            "{e}"
        );
        assert!(merge("m", &[d.join("none.lib")])
            .unwrap_err()
            .to_string()
            .contains("none.lib"));
        assert!(merge("m", &[]).is_err());
        std::fs::remove_dir_all(&d).unwrap();
    }
}
